# sizes in um, sigma_si in S/m, lines stacked upward from y = 0, port return "0" is the back-side plane

[m4_sig3]
layer = "met4"
widths = [1.0, 1.0, 1.0]
gaps = [1.0, 1.0]
nets = ["sig0", "sig1", "sig2"]
kinds = ["signal", "signal", "signal"]
length = 500
sigma_si = 1e4
h_si = 300
source = "The PDK gives neither substrate conductivity nor thickness, so 1e4 S/m is a chosen input for heavily doped substrate on a 300 um die thinned onto a back-side ground plane."
ports = [
    { name = "sig0_gnd", line = "sig0", ret = "0" },
    { name = "sig1_gnd", line = "sig1", ret = "0" },
    { name = "sig2_gnd", line = "sig2", ret = "0" },
]

[m5_pg_sig]
layer = "met5"
widths = [10.0, 2.0, 10.0]
gaps = [2.0, 2.0]
nets = ["vss", "sig0", "vdd"]
kinds = ["power", "signal", "power"]
length = 1000
sigma_si = 10
h_si = 300
source = "The PDK gives neither substrate conductivity nor thickness, so 10 S/m is a chosen input for lightly doped bulk on a 300 um die thinned onto a back-side ground plane."
ports = [
    { name = "sig0_gnd", line = "sig0", ret = "0" },
    { name = "vss_gnd", line = "vss", ret = "0" },
    { name = "vdd_gnd", line = "vdd", ret = "0" },
    { name = "sig0_vss", line = "sig0", ret = "vss", far_end_ohms = 130 },
    { name = "sig0_vdd", line = "sig0", ret = "vdd", far_end_ohms = 130 },
]

[m5_bus_pair]
layer = "met5"
widths = [20.0, 20.0]
gaps = [2.0]
nets = ["vdd", "vss"]
kinds = ["power", "power"]
length = 1000
sigma_si = 1e4
h_si = 300
source = "The PDK gives neither substrate conductivity nor thickness, so 1e4 S/m is a chosen input for heavily doped substrate on a 300 um die thinned onto a back-side ground plane."
ports = [
    { name = "vdd_gnd", line = "vdd", ret = "0" },
    { name = "vss_gnd", line = "vss", ret = "0" },
    { name = "vdd_vss", line = "vdd", ret = "vss", far_end_ohms = 75 },
    { name = "vss_vdd", line = "vss", ret = "vdd", far_end_ohms = 75 },
]

[m4_sig8]
layer = "met4"
widths = [0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8]
gaps = [0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8]
nets = ["sig0", "sig1", "sig2", "sig3", "sig4", "sig5", "sig6", "sig7"]
kinds = ["signal", "signal", "signal", "signal", "signal", "signal", "signal", "signal"]
length = 800
sigma_si = 10
h_si = 300
source = "The PDK gives neither substrate conductivity nor thickness, so 10 S/m is a chosen input for lightly doped bulk on a 300 um die thinned onto a back-side ground plane."
ports = [
    { name = "sig0_gnd", line = "sig0", ret = "0", far_end_ohms = 150 },
    { name = "sig1_gnd", line = "sig1", ret = "0", far_end_ohms = 150 },
    { name = "sig2_gnd", line = "sig2", ret = "0", far_end_ohms = 150 },
    { name = "sig3_gnd", line = "sig3", ret = "0", far_end_ohms = 150 },
    { name = "sig4_gnd", line = "sig4", ret = "0", far_end_ohms = 150 },
    { name = "sig5_gnd", line = "sig5", ret = "0", far_end_ohms = 150 },
    { name = "sig6_gnd", line = "sig6", ret = "0", far_end_ohms = 150 },
    { name = "sig7_gnd", line = "sig7", ret = "0", far_end_ohms = 150 },
]

[m4_long]
layer = "met4"
widths = [0.3]
gaps = []
nets = ["sig0"]
kinds = ["signal"]
length = 2000
sigma_si = 10
h_si = 300
source = "The PDK gives neither substrate conductivity nor thickness, so 10 S/m is a chosen input for lightly doped bulk on a 300 um die thinned onto a back-side ground plane."
ports = [
    { name = "sig0_gnd", line = "sig0", ret = "0" },
]

# buses about as wide as the met5 vddio and vssio buses of the kit's bus slice, with gaps
# wide enough that the second line out lies beyond abs(2 h_eff) at 10 and 20 GHz
[m5_ring_bus]
layer = "met5"
widths = [25.0, 25.0, 2.0, 25.0, 25.0]
gaps = [5.0, 5.0, 5.0, 5.0]
nets = ["vssio", "vddio", "sig0", "vccd", "vssd"]
kinds = ["power", "power", "signal", "power", "power"]
length = 500
sigma_si = 1e5
h_si = 300
source = "The PDK gives neither substrate conductivity nor thickness, so 1e5 S/m is a chosen input for degenerately doped substrate (about 1 mohm cm) under the pad ring on a 300 um die thinned onto a back-side ground plane."
ports = [
    { name = "sig0_gnd", line = "sig0", ret = "0" },
    { name = "vssio_gnd", line = "vssio", ret = "0" },
    { name = "vddio_gnd", line = "vddio", ret = "0" },
    { name = "vccd_gnd", line = "vccd", ret = "0" },
    { name = "vssd_gnd", line = "vssd", ret = "0" },
    { name = "sig0_vddio", line = "sig0", ret = "vddio" },
    { name = "sig0_vccd", line = "sig0", ret = "vccd" },
]
