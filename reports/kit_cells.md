# Kit cells extracted from layout

Made by `python -m fern.paths.extraction --report reports/kit_cells.md --tried TEXT` at commit cbc91c4 with local changes, with the last paragraph as TEXT. Magic 8.3.629 extracts each path cell with the kit's technology file and start-up script, writing device areas and perimeters and every parasitic capacitance to ground and between nets, without resistance. The flat netlist with its capacitors is what the cell paths simulate. A second netlist of the same extraction, written as the kit's LVS flow writes it, is compared by netgen with the kit's schematic netlist and the kit's netgen set-up, and the cell is kept only on a unique match, so that no read or extraction error below it lost a device or a net. Metal that only capacitors reach (floating nodes) gets 1e+12 ohm to ground, so that the operating point has a DC path. The whole extraction took 243 s with the libraries run side by side. Magic's feedback entries below are its errors and warnings together.

| cell | layout | Magic (s) | LVS | devices | capacitors | total C (pF) | read errors | extraction errors | nodes ext2spice missed | floating nodes |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | gds | 5 | Circuits match uniquely. | 20 | 21 | 0.006615 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_4 | gds | 5 | Circuits match uniquely. | 8 | 15 | 0.003 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__dfxtp_1 | gds | 5 | Circuits match uniquely. | 24 | 90 | 0.01154 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__buf_16 | gds | 5 | Circuits match uniquely. | 44 | 21 | 0.01351 | 0 | 0 | 0 | 0 |
| sky130_fd_io__top_gpiov2 | mag | 240 | Circuits match uniquely. | 1836 | 18328 | 7.545 | 0 | 79 | 16 | 157 |

- sky130_fd_sc_hd: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds (the GDS, which signoff's own cell extraction reads too). Magic's command: `magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl`. 0 read errors fell in cells that no path cell places.
- sky130_fd_io: /opt/pdk/sky130A/libs.ref/sky130_fd_io/mag (the kit's Magic views, because Magic's reading of the GDS drops devices of the output and input paths (606 of 686 nfet_g5v0d10v5 in a trial), which LVS against the kit's netlist fails). Magic's command: `magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl`. 0 read errors fell in cells that no path cell places.
- sky130_fd_io__top_gpiov2: 9 of 'Cannot find the name of this node (probable extractor error)'; 24 of 'Illegal overlap between metal1 and rmetal1 (types do not connect)'; 22 of 'Illegal overlap between pwell and nwell (types do not connect)'; 24 of 'Illegal overlap between rmetal1 and metal1 (types do not connect)'; 2 of 'Label \"AMUXBUS_A\" attached to more than one unconnected node: m4_0_10625#'; 3 of 'Label \"AMUXBUS_A\" attached to more than one unconnected node: m4_15746_10625#'; 2 of 'Label \"AMUXBUS_B\" attached to more than one unconnected node: m4_0_9673#'; 3 of 'Label \"AMUXBUS_B\" attached to more than one unconnected node: m4_15746_9673#'; 1 of 'Label \"DM_H[1]\" attached to more than one unconnected node: m1_n194_5348#'; 3 of 'Label \"DM_H[1]\" attached to more than one unconnected node: m2_13425_445#'; 1 of 'Label \"DM_H[2]\" attached to more than one unconnected node: m1_n18_5368#'; 1 of 'Label \"DM_H[2]\" attached to more than one unconnected node: m2_12786_514#'; 1 of 'Label \"HLD_I_H_N\" attached to more than one unconnected node: m1_14734_12#'; 1 of 'Label \"HLD_I_H_N\" attached to more than one unconnected node: m1_883_2097#'; 1 of 'Label \"MODE_VCCHIB_N\" attached to more than one unconnected node: a_10216_166#'; 1 of 'Label \"MODE_VCCHIB_N\" attached to more than one unconnected node: m1_954_38664#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m1_13310_7924#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m1_13310_7954#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m1_13410_23185#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m2_10594_10828#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m2_11116_10856#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m2_11116_3995#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m2_11116_4023#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m2_11216_19247#'; 1 of 'Label \"PAD\" attached to more than one unconnected node: m2_11216_26085#'; 1 of 'Label \"PUEN_H\" attached to more than one unconnected node: a_519_1536#'; 1 of 'Label \"PUEN_H\" attached to more than one unconnected node: m1_4464_2172#'; 1 of 'Label \"PU_H_N[2]\" attached to more than one unconnected node: m1_4464_1800#'; 1 of 'Label \"PU_H_N[2]\" attached to more than one unconnected node: m1_5700_1800#'; 1 of 'Label \"PU_H_N[3]\" attached to more than one unconnected node: m1_5836_1800#'; 1 of 'Label \"PU_H_N[3]\" attached to more than one unconnected node: m1_7016_1800#'; 2 of 'Label \"VCCD\" attached to more than one unconnected node: m4_0_1777#'; 3 of 'Label \"VCCD\" attached to more than one unconnected node: m4_15746_1777#'; 2 of 'Label \"VCCHIB\" attached to more than one unconnected node: m4_0_407#'; 3 of 'Label \"VCCHIB\" attached to more than one unconnected node: m4_15746_407#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: a_11094_3664#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: a_290_1562#'; 14 of 'Label \"VCC_IO\" attached to more than one unconnected node: dw_288_362#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: li_12700_699#'; 4 of 'Label \"VCC_IO\" attached to more than one unconnected node: li_162_n427#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_11799_736#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_11799_737#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_11900_15967#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_12370_383r#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_12466_2503r#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_12524_2033#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_12536_n126#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_12882_3938#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_13148_4040#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_13251_4812#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_14594_372#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_14697_1137#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_14697_3248#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_16747_4948#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_185_3938#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_2410_n410#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_4107_173#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_4219_15407#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_4430_2899#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_451_932#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_551_16163#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_5581_2998#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_848_2683#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_n179_2033#'; 2 of 'Label \"VCC_IO\" attached to more than one unconnected node: m1_n66_2284#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m2_13327_2545#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m2_13427_17780#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: m2_13565_1988#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: w_3462_109#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: w_3770_6536#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: w_3867_3750#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: w_419_4416#'; 1 of 'Label \"VCC_IO\" attached to more than one unconnected node: w_n32_6931#'; 2 of 'Label \"VDDA\" attached to more than one unconnected node: m4_0_2987#'; 3 of 'Label \"VDDA\" attached to more than one unconnected node: m4_15807_2987#'; 3 of 'Label \"VDDIO\" attached to more than one unconnected node: m4_0_14007#'; 2 of 'Label \"VDDIO\" attached to more than one unconnected node: m4_0_3957#'; 3 of 'Label \"VDDIO\" attached to more than one unconnected node: m4_15746_14007#'; 3 of 'Label \"VDDIO\" attached to more than one unconnected node: m4_15746_3957#'; 1 of 'Label \"VDDIO_Q\" attached to more than one unconnected node: m1_3342_39782#'; 2 of 'Label \"VDDIO_Q\" attached to more than one unconnected node: m4_0_12817#'; 3 of 'Label \"VDDIO_Q\" attached to more than one unconnected node: m4_15746_12817#'; 1 of 'Label \"VDDIO_Q\" attached to more than one unconnected node: w_8943_0#'; 3 of 'Label \"VGND\" attached to more than one unconnected node: a_3868_5620#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: a_443_3472#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: a_4825_1739#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: a_5911_64#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: li_410_16553#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_12433_1875#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_12433_4188#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_12797_4169#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_12900_4938#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_12999_5017#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_13072_5034#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_13102_5787#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_13170_5809#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_14737_1648#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_14737_3488#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_14737_n509#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_14840_2226#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_14840_260#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_14840_4258#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_277_5087#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_288_5857#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_422_4168#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_4346_1898#'; 2 of 'Label \"VGND\" attached to more than one unconnected node: m1_524_4938#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_54_1875#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_5725_1995#'; 1 of 'Label \"VGND\" attached to more than one unconnected node: m1_n179_884#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: a_659_1179#'; 2 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_1150_2158#'; 2 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_12031_2158#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_12155_1542#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_2496_8314#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_2627_23516#'; 2 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_367_3209#'; 2 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_578_632#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_7036_1044#'; 2 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_855_1542#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_857_1058#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m1_8924_3209#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m2_4626_27838#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m2_4692_12367#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m3_4983_30110#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m3_6572_30165#'; 1 of 'Label \"VGND_IO\" attached to more than one unconnected node: m3_9295_30051#'; 3 of 'Label \"VPWR\" attached to more than one unconnected node: m1_16747_5179#'; 1 of 'Label \"VPWR\" attached to more than one unconnected node: m1_17224_6642#'; 1 of 'Label \"VPWR\" attached to more than one unconnected node: m1_2162_9#'; 2 of 'Label \"VPWR\" attached to more than one unconnected node: m1_2628_1544#'; 1 of 'Label \"VPWR\" attached to more than one unconnected node: m1_4824_1247#'; 1 of 'Label \"VPWR\" attached to more than one unconnected node: m1_5699_2830#'; 3 of 'Label \"VSSA\" attached to more than one unconnected node: m4_0_10329#'; 3 of 'Label \"VSSA\" attached to more than one unconnected node: m4_0_11281#'; 2 of 'Label \"VSSA\" attached to more than one unconnected node: m4_0_7347#'; 3 of 'Label \"VSSA\" attached to more than one unconnected node: m4_0_9547#'; 3 of 'Label \"VSSA\" attached to more than one unconnected node: m4_15746_10329#'; 3 of 'Label \"VSSA\" attached to more than one unconnected node: m4_15746_11281#'; 3 of 'Label \"VSSA\" attached to more than one unconnected node: m4_15746_7347#'; 3 of 'Label \"VSSA\" attached to more than one unconnected node: m4_15746_9547#'; 1 of 'Label \"VSSD\" attached to more than one unconnected node: a_9039_1046#'; 1 of 'Label \"VSSD\" attached to more than one unconnected node: m1_0_35780#'; 2 of 'Label \"VSSD\" attached to more than one unconnected node: m4_0_8317#'; 3 of 'Label \"VSSD\" attached to more than one unconnected node: m4_15746_8317#'; 2 of 'Label \"VSSIO\" attached to more than one unconnected node: m4_0_35157#'; 3 of 'Label \"VSSIO\" attached to more than one unconnected node: m4_0_5167#'; 3 of 'Label \"VSSIO\" attached to more than one unconnected node: m4_15746_35157#'; 3 of 'Label \"VSSIO\" attached to more than one unconnected node: m4_15746_5167#'; 2 of 'Label \"VSSIO_Q\" attached to more than one unconnected node: m4_0_11647#'; 3 of 'Label \"VSSIO_Q\" attached to more than one unconnected node: m4_15746_11647#'; 2 of 'Label \"VSWITCH\" attached to more than one unconnected node: m4_0_6377#'; 3 of 'Label \"VSWITCH\" attached to more than one unconnected node: m4_15746_6377#'; connect to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/a_5565_99#; connect to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; connect to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; connect to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/a_5565_99#; connect to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/a_5565_99#; connect to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/a_5565_99#; connect to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/a_5565_99#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#; cap to sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/a_n433_1745#.

The gpiov2 was also read from the kit's fd_io GDS (`python -m fern.paths.extraction --io-source gds` at commit 919184e). Magic took 431 s while other runs shared the machine, printed 15 GDS read errors (among them NODE elements in sky130_fd_io__res250_sub_small and an unclosed boundary in sky130_fd_io__overlay_vddio_lvc) and 396 extraction errors, and netgen's LVS of that gpiov2 against the kit's netlist said 'Netlists do not match.', so the extraction stopped there. The same Magic script on the GDS, in a trial before that, gave 606 of the netlist's 686 nfet_g5v0d10v5 and 583 of its 686 pfet_g5v0d10v5.
