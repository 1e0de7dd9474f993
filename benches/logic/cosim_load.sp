ctrl_cosim library check
* divided clock 200 ps behind a 100 MHz reference, reset released at 20 ns
vrst rst 0 pwl(0 0 20n 0 20.1n 1.8)
vref ref 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)
vfb fb 0 pulse(0 1.8 5.2n 100p 100p 4.9n 10n)
vlow low 0 0

abridge_in [rst ref fb low] [d_rst d_ref d_fb d_q] adc
adut [d_rst d_ref d_fb d_q] [d_lock d_en d_preset d_pd d_pdph d_refon d_b2 d_b1 d_b0 d_n3 d_n2 d_n1 d_n0] ctrl
abridge_out [d_lock d_en d_preset d_pd d_pdph d_refon d_b2 d_b0 d_n3] [lock en preset pd pdph refon b2 b0 n3] dac

.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model ctrl d_cosim simulation="build/cosim/ctrl_cosim.so"

.control
set num_threads=1
tran 100p 3u
meas tran preset_v find v(preset) at=250n
meas tran en_v find v(en) at=250n
meas tran n3_v find v(n3) at=250n
meas tran pd_v find v(pd) at=250n
meas tran pdph_fall when v(pdph)=0.9 fall=1
meas tran refon_min min v(refon) from=25n to=3u
meas tran release_at when v(preset)=0.9 fall=1
meas tran lock_at when v(lock)=0.9 rise=1
meas tran b2_v find v(b2) at=2.9u
meas tran b0_v find v(b0) at=2.9u
.endc
.end
