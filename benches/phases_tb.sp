phases timing over the first conversion after reset and the start of the next

.param tper=62.5n
vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n {tper})
rclk clkin clk 50
vrst rst_n 0 pwl(0 0 40n 0 40.5n {vdd})

* SEQUENCER STATE AND DECISIONS
* Reset parks the sequencer in pass 8, so last is high until the edge at 72.5 ns starts pass 1.
* The second conversion starts at the edge at 572.5 ns.
vlast last 0 pwl(0 {vdd} 72.8n {vdd} 73n 0 510.3n 0 510.5n {vdd} 572.8n {vdd} 573n 0)
vp1 pass1 0 pwl(0 0 72.8n 0 73n {vdd} 135.3n {vdd} 135.5n 0 572.8n 0 573n {vdd} 635.3n {vdd} 635.5n 0)
vpar parity 0 pwl(0 0 197.8n 0 198n {vdd})
vhi chi 0 pwl(0 0 137n 0 137.2n {vdd})
vlo clo 0 0

xdut vdd 0 clk rst_n pass1 parity last chi clo strobe track trackb
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst cmfb1 cmfb2 dhi dlo clr phases

* LOADS
ctrk track 0 20f
ctrkb trackb 0 20f
cstb strobe 0 30f
.save v(vdd) v(clk) v(strobe) v(track) v(s_th) v(s_ota) v(a_bot) v(a_top) v(a_amp) v(a_rp) v(b_amp) v(cmfb1) v(cmfb2)

.control
set num_threads=1
tran 50p 660n
let half = 0.5*v(vdd)[0]

* PASS 2 OF THE FIRST CONVERSION
meas tran t_e2 when v(clk)=$&half rise=3
meas tran t_strobe when v(strobe)=$&half rise=3
meas tran t_strobe_end when v(strobe)=$&half fall=3
meas tran t_sth_off when v(s_th)=$&half fall=1
meas tran t_track_on when v(track)=$&half rise=1
meas tran t_abot_off when v(a_bot)=$&half fall=1
meas tran t_atop_off when v(a_top)=$&half fall=1
meas tran t_aamp_on when v(a_amp)=$&half rise=2
meas tran t_arp_on when v(a_rp)=$&half rise=1
let strobe_ns = (t_strobe - t_e2)*1e9
let strobe_end_ns = (t_strobe_end - t_e2)*1e9
let bottom_ns = (t_abot_off - t_e2)*1e9
let top_ns = (t_atop_off - t_e2)*1e9
let release_ns = (t_sth_off - t_e2)*1e9
let close_ns = (t_aamp_on - t_e2)*1e9
let reference_ns = (t_arp_on - t_e2)*1e9
let track_after_bus_ns = (t_track_on - t_sth_off)*1e9
print strobe_ns strobe_end_ns bottom_ns top_ns release_ns close_ns reference_ns track_after_bus_ns

* SAMPLING INSTANTS
* The hold of the first conversion after reset and of the next one, each from its clock edge.
meas tran t_e1 when v(clk)=$&half rise=2
meas tran t_track_off when v(track)=$&half fall=1
meas tran t_e9 when v(clk)=$&half rise=10
meas tran t_track_off2 when v(track)=$&half fall=2
let hold_edge_first_ns = (t_track_off - t_e1)*1e9
let hold_edge_ns = (t_track_off2 - t_e9)*1e9
let first_hold_skew_ns = abs(hold_edge_first_ns - hold_edge_ns)
print hold_edge_first_ns hold_edge_ns first_hold_skew_ns

* CMFB CLOCKS
* cmfb1 must rise after the new configuration has closed, and cmfb2 must stay away from the
* rising edge, so that neither refresh edge lands on sampling or the strobe.
meas tran t_cmfb1_on when v(cmfb1)=$&half rise=3
meas tran t_e2_fall when v(clk)=$&half fall=3
meas tran t_cmfb2_off when v(cmfb2)=$&half fall=3
meas tran t_e3 when v(clk)=$&half rise=4
let cmfb1_after_close_ns = (t_cmfb1_on - t_aamp_on)*1e9
let cmfb2_before_edge_ns = (t_e3 - t_cmfb2_off)*1e9
let cmfb2_off_ns = (t_cmfb2_off - t_e2_fall)*1e9
print cmfb1_after_close_ns cmfb2_off_ns cmfb2_before_edge_ns
rusage time
.endc
.end
