FERN sky130_fd_io__top_gpiov2 input path, PAD to IN: {title}
* DM 001, INP_DIS 0, OE_N 1, ENABLE_H, ENABLE_INP_H and HLD_H_N at vddio,
* ENABLE_VDDIO at vdd; PAD ramps 0 to vddio and back, IN is loaded
.lib "{library}" {corner}
.include "{netlist}"
.temp {temp}
.options klu reltol=1e-4
vvccd vccd 0 {vdd}
vvcchib vcchib 0 {vdd}
vvddio vddio 0 {vddio}
vvddioq vddio_q 0 {vddio}
vvdda vdda 0 {vddio}
vvswitch vswitch 0 {vddio}
vvssd vssd 0 0
vvssio vssio 0 0
vvssioq vssio_q 0 0
vvssa vssa 0 0
vdm2 dm2 0 0
vdm1 dm1 0 0
vdm0 dm0 0 {vdd}
vinpdis inp_dis 0 0
voen oe_n 0 {vdd}
vout out 0 0
venh enable_h 0 {vddio}
veninph enable_inp_h 0 {vddio}
vhldhn hld_h_n 0 {vddio}
venvddio enable_vddio 0 {vdd}
venvddah enable_vdda_h 0 {vddio}
venvswh enable_vswitch_h 0 0
vibmode ib_mode_sel 0 0
vvtrip vtrip_sel 0 0
vslow slow 0 0
vhldovr hld_ovr 0 0
vaen analog_en 0 0
vapol analog_pol 0 0
vasel analog_sel 0 0
ramxa amuxbus_a 0 1meg
ramxb amuxbus_b 0 1meg
vpad pad 0 pwl(0 0 {rise_start} 0 {rise_end} {vddio} {fall_start} {vddio} {fall_end} 0)
cin in 0 {load}
xio amuxbus_a amuxbus_b analog_en analog_pol analog_sel dm2 dm1 dm0 enable_h
+ enable_inp_h enable_vdda_h enable_vddio enable_vswitch_h hld_h_n hld_ovr
+ ib_mode_sel in in_h inp_dis oe_n out pad pad_a_esd_0_h pad_a_esd_1_h
+ pad_a_noesd_h slow tie_hi_esd tie_lo_esd vccd vcchib vdda vddio vddio_q vssa
+ vssd vssio vssio_q vswitch vtrip_sel sky130_fd_io__top_gpiov2
.control
set num_threads=1
tran {max_step} {stop} 0 {max_step}
write {raw} v(pad) v(in)
quit
.endc
.end
