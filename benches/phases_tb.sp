phases timing over one pass-8, pass-1, pass-2 sequence

.param tper=62.5n
vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n {tper})
rclk clkin clk 50
vrst rst_n 0 pwl(0 0 5n 0 5.5n {vdd})

* SEQUENCER STATE AND DECISIONS
vlast last 0 pwl(0 0 10.3n 0 10.5n {vdd} 72.8n {vdd} 73n 0)
vp1 pass1 0 pwl(0 0 72.8n 0 73n {vdd} 135.3n {vdd} 135.5n 0)
vpar parity 0 pwl(0 0 197.8n 0 198n {vdd})
vhi chi 0 pwl(0 0 137n 0 137.2n {vdd})
vlo clo 0 0

xdut vdd 0 clk rst_n pass1 parity last chi clo strobe track trackb
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst cmfb1 cmfb2 dhi dlo phases

* LOADS
ctrk track 0 20f
ctrkb trackb 0 20f
cstb strobe 0 30f
.save v(vdd) v(clk) v(strobe) v(track) v(s_th) v(s_ota) v(a_bot) v(a_top) v(a_amp) v(a_rp) v(b_amp) v(cmfb1) v(cmfb2)

.control
set num_threads=1
tran 50p 260n
let half = 0.5*v(vdd)[0]
meas tran t_e2 when v(clk)=$&half rise=3
meas tran t_strobe when v(strobe)=$&half rise=3
meas tran t_strobe_end when v(strobe)=$&half fall=3
meas tran t_sth_off when v(s_th)=$&half fall=1
meas tran t_track_on when v(track)=$&half rise=1
meas tran t_e1 when v(clk)=$&half rise=2
meas tran t_track_off when v(track)=$&half fall=1
meas tran t_abot_off when v(a_bot)=$&half fall=1
meas tran t_atop_off when v(a_top)=$&half fall=1
meas tran t_aamp_on when v(a_amp)=$&half rise=2
meas tran t_arp_on when v(a_rp)=$&half rise=1
let strobe_ns = (t_strobe - t_e2)*1e9
let strobe_end_ns = (t_strobe_end - t_e2)*1e9
let hold_edge_ns = (t_track_off - t_e1)*1e9
let bottom_ns = (t_abot_off - t_e2)*1e9
let top_ns = (t_atop_off - t_e2)*1e9
let release_ns = (t_sth_off - t_e2)*1e9
let close_ns = (t_aamp_on - t_e2)*1e9
let reference_ns = (t_arp_on - t_e2)*1e9
let track_after_bus_ns = (t_track_on - t_sth_off)*1e9
print strobe_ns strobe_end_ns hold_edge_ns bottom_ns top_ns release_ns close_ns reference_ns track_after_bus_ns
rusage time
.endc
.end
