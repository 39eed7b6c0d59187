seqlink: wake-up sequencer through its co-simulation link

.param vdd=1.8
.include ../spice/niaquad_seq.spice

vsupply vdd 0 {vdd}
xseq vdd 0 clk pd amp_ok bias_en run ready niaquad_seq_link

* stimulus
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 33u 0 33.002u {vdd})
rpd pd_source pd 1k
vamp amp_ok_source 0 pwl(0 0 15u 0 15.002u {vdd} 30u {vdd} 30.002u 0)
ramp amp_ok_source amp_ok 1k

* loads
cbias bias_en 0 20f
crun run 0 20f
cready ready 0 20f

.tran 1n 36u 0 5n

* wake-up
.meas tran t_release_s when v(pd)={vdd/2} fall=1
.meas tran t_bias_en_s when v(bias_en)={vdd/2} rise=1
.meas tran t_run_s when v(run)={vdd/2} rise=1
.meas tran t_ready_s when v(ready)={vdd/2} rise=1
.meas tran t_amp_ok_low_s when v(amp_ok)={vdd/2} fall=1
.meas tran t_ready_low_s when v(ready)={vdd/2} fall=1
.meas tran t_bias_us param='(t_bias_en_s - t_release_s)*1e6'
.meas tran t_run_us param='(t_run_s - t_release_s)*1e6'
.meas tran t_ready_us param='(t_ready_s - t_release_s)*1e6'
.meas tran t_ready_low_us param='(t_ready_low_s - t_amp_ok_low_s)*1e6'

* power-down, before release and after the second assertion
.meas tran pd_bias_en_v max v(bias_en) from=5n to=0.99u
.meas tran pd_run_v max v(run) from=5n to=0.99u
.meas tran pd_ready_v max v(ready) from=5n to=0.99u
.meas tran repd_bias_en_v max v(bias_en) from=33.05u to=36u
.meas tran repd_run_v max v(run) from=33.05u to=36u
.meas tran repd_ready_v max v(ready) from=33.05u to=36u
.meas tran pd_outputs_v param='max(max(max(pd_bias_en_v, pd_run_v), max(pd_ready_v, repd_bias_en_v)), max(repd_run_v, repd_ready_v))'
.meas tran pd_outputs_low param='pd_outputs_v < 0.1*vdd'

.end
