* lock bench: the control logic through d_cosim, and its output drivers

* Output driver, a kit inverter sized as the library's inv_1
.subckt lock_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ inv_1 pmos
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1 $ inv_1 nmos
.ends lock_driver

* Logic in Verilator, clocked by refi and counting fb. The model line
* lock_ctrl (d_cosim) is written by the bench, which knows where the library is.
.subckt lock_logic rst_n refi fb q lock en preset pd pdph refon band2 band1 band0 n3 n2 n1 n0 vdd vss

* inputs
ain [rst_n refi fb q] [rst_n_d refi_d fb_d q_d] lock_adc

* The outputs leave the logic inverted because each one passes a kit
* inverter on its way to the analog blocks.
adut [rst_n_d refi_d fb_d q_d]
+ [~lock_d ~en_d ~preset_d ~pd_d ~pdph_d ~refon_d ~band2_d ~band1_d ~band0_d ~n3_d ~n2_d ~n1_d ~n0_d] lock_ctrl
aout [lock_d en_d preset_d pd_d pdph_d refon_d band2_d band1_d band0_d n3_d n2_d n1_d n0_d]
+ [lockb enb presetb pdb pdphb refonb band2b band1b band0b n3b n2b n1b n0b] lock_dac

* drivers
xlock lockb lock vdd vss lock_driver
xen enb en vdd vss lock_driver
xpreset presetb preset vdd vss lock_driver
xpd pdb pd vdd vss lock_driver
xpdph pdphb pdph vdd vss lock_driver
xrefon refonb refon vdd vss lock_driver
xband2 band2b band2 vdd vss lock_driver
xband1 band1b band1 vdd vss lock_driver
xband0 band0b band0 vdd vss lock_driver
xn3 n3b n3 vdd vss lock_driver
xn2 n2b n2 vdd vss lock_driver
xn1 n1b n1 vdd vss lock_driver
xn0 n0b n0 vdd vss lock_driver

cw_lockb lockb vss 1f
cw_enb enb vss 1f
cw_presetb presetb vss 1f
cw_pdb pdb vss 1f
cw_pdphb pdphb vss 1f
cw_refonb refonb vss 1f
cw_band2b band2b vss 1f
cw_band1b band1b vss 1f
cw_band0b band0b vss 1f
cw_n3b n3b vss 1f
cw_n2b n2b vss 1f
cw_n1b n1b vss 1f
cw_n0b n0b vss 1f
.ends lock_logic

.model lock_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model lock_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
