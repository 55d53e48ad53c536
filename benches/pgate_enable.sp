* Power gating from EN on to EN off, and a supply ramp with EN high

.include ../build/cells/vref_pgate.spice

* Tighten the charge tolerance, as the supply decks do
* Without it the time step collapsed at EN: on the extracted block at the slow corner as the headers
* turned off after EN fell, and on the schematic without wire loads at tt in the supply ramp.
.option chgtol=1e-16

* EN rises at 1.3 us while CLK is high and falls at 14.3 us
vvdd VDD 0 {vdd}
ven en_src 0 PULSE(0 {vdd} 1.3u 5n 5n 13u 40u)
ren en_src EN 1k
vclk clk_src 0 PULSE(0 {vdd} 0 5n 5n 0.495u 1u)
rclk clk_src CLK 1k

* Pin and route capacitance of EN and CLK
* Without it, 1 kOhm into a few femtofarads of gate makes femtosecond nodes, and the time
* step collapsed at EN in runs at tt and at other temperatures.
xwen EN 0 cparasitic C=200f
xwclk CLK 0 cparasitic C=200f

xpgate VDD 0 EN CLK VDDA VDDD pon clk_g rst_n ready_raw READY vref_pgate

* Analog rail, 8 uA at 1.08 V and a burst to about 30 uA from 4 us to 7 us
xrl VDDA 0 0 rppd w=0.5u l=265u m=1 b=0
vburst burst_src 0 PULSE(0 {vdd} 4u 5n 5n 3u 40u)
rburst burst_src burst 1k
xrb VDDA rb 0 rppd w=0.5u l=96u m=1 b=0
xsb rb burst 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switching load on the analog rail, 0.2 pF at every clk_g edge
xinv kick clk_g VDDA 0 sg13g2_inv_1
xck kick 0 cap_cmim w=11.5u l=11.5u m=1

* Logic rail, a flop that sets ready_raw on the first clk_g edge after rst_n, and 2 uA
xflop ready_raw clk_g VDDD rst_n VDDD 0 sg13g2_dfrbpq_1
xrd VDDD 0 0 rhigh w=0.5u l=183u m=1 b=0

.control
set num_threads=1
save v(EN) v(CLK) v(clk_g) v(pon) v(rst_n) v(READY) v(VDD) v(VDDA) v(VDDD) i(vvdd) v(xpgate.por) v(xpgate.vdd_ok)
tran 2n 20u

* Write the raw measures to meas.log, so that only the figures below are printed

* Turn-on
meas tran t_pon when v(pon)={vdd/2} rise=1 >> meas.log
meas tran t_vdda when v(VDDA)={0.99*vdd} rise=1 >> meas.log
meas tran t_vddd when v(VDDD)={0.99*vdd} rise=1 >> meas.log
meas tran t_vdda_5pct when v(VDDA)={0.95*vdd} rise=1 >> meas.log
meas tran t_rst_n when v(rst_n)={vdd/2} rise=1 >> meas.log
meas tran t_ready when v(READY)={vdd/2} rise=1 >> meas.log
meas tran peak_idd min i(vvdd) from=1.3u to=3u >> meas.log

* Rails from the falling CLK edge that sets the latch, the second one of the run
* EN rises 0.2 us before that edge, so a time taken from EN would hide up to a clock of waiting.
meas tran t_latch when v(CLK)={vdd/2} fall=2 >> meas.log
let en_to_vdda_us = (t_vdda_5pct - t_latch) * 1e6
let peak_idd_ma = -peak_idd * 1e3

* Rail drops
let drop_a = v(VDD) - v(VDDA)
let drop_d = v(VDD) - v(VDDD)
meas tran vdda_drop avg drop_a from=3u to=4u >> meas.log
meas tran vdda_peak max drop_a from=3u to=4u >> meas.log
meas tran burst_drop avg drop_a from=5u to=7u >> meas.log
meas tran burst_peak max drop_a from=5u to=7u >> meas.log
meas tran burst_idd avg i(vvdd) from=5u to=7u >> meas.log
meas tran vddd_drop avg drop_d from=3u to=4u >> meas.log
meas tran vddd_peak max drop_d from=3u to=4u >> meas.log
let vdda_drop_mv = vdda_drop * 1e3
let vdda_peak_drop_mv = vdda_peak * 1e3
let burst_drop_mv = burst_drop * 1e3
let burst_peak_drop_mv = burst_peak * 1e3
let burst_current_ua = -burst_idd * 1e6
let vddd_drop_mv = vddd_drop * 1e3
let vddd_peak_drop_mv = vddd_peak * 1e3

* Clock gate delay at the edges of 3 us and 3.5 us
meas tran clk_up when v(CLK)={vdd/2} rise=1 from=2.9u >> meas.log
meas tran clkg_up when v(clk_g)={vdd/2} rise=1 from=2.9u >> meas.log
meas tran clk_down when v(CLK)={vdd/2} fall=1 from=3.4u >> meas.log
meas tran clkg_down when v(clk_g)={vdd/2} fall=1 from=3.4u >> meas.log
let clk_g_rise_ns = (clkg_up - clk_up) * 1e9
let clk_g_fall_ns = (clkg_down - clk_down) * 1e9

* Turn-off
meas tran en_off when v(EN)={vdd/2} fall=1 >> meas.log
meas tran pon_off when v(pon)={vdd/2} fall=1 >> meas.log
meas tran rst_n_off when v(rst_n)={vdd/2} fall=1 >> meas.log
meas tran ready_off when v(READY)={vdd/2} fall=1 >> meas.log
meas tran vdda_low when v(VDDA)=0.1 fall=1 >> meas.log
meas tran vddd_low when v(VDDD)=0.1 fall=1 >> meas.log
let pon_fall_ns = (pon_off - en_off) * 1e9
let rst_n_fall_ns = (rst_n_off - en_off) * 1e9
let ready_fall_ns = (ready_off - en_off) * 1e9
let vdda_off_us = (vdda_low - en_off) * 1e6
let vddd_off_us = (vddd_low - en_off) * 1e6

let pon_rise_us = t_pon * 1e6
let vdda_on_us = t_vdda * 1e6
let vddd_on_us = t_vddd * 1e6
let rst_n_rise_us = t_rst_n * 1e6
let ready_rise_us = t_ready * 1e6
print pon_rise_us vdda_on_us vddd_on_us en_to_vdda_us rst_n_rise_us ready_rise_us peak_idd_ma
print vdda_drop_mv vdda_peak_drop_mv burst_drop_mv burst_peak_drop_mv burst_current_ua vddd_drop_mv vddd_peak_drop_mv
print clk_g_rise_ns clk_g_fall_ns pon_fall_ns rst_n_fall_ns ready_fall_ns vdda_off_us vddd_off_us
let supply = v(VDD)[0]
set supply = $&supply

* Enable again with EN rising 20 ns after a falling CLK edge, the longest wait for the latch
reset
alter ven pulse = [ 0 $supply 1.52u 5n 5n 13u 40u ]
tran 2n 4u
meas tran t_en_late when v(EN)={vdd/2} rise=1 >> meas.log
meas tran t_pon_late when v(pon)={vdd/2} rise=1 >> meas.log
meas tran t_vdda_late when v(VDDA)={0.95*vdd} rise=1 >> meas.log
let en_latency_us = (t_pon_late - t_en_late) * 1e6
let late_en_to_vdda_us = (t_vdda_late - t_en_late) * 1e6
print en_latency_us late_en_to_vdda_us

* Ramp VDD from 0 V in 10 us with EN high, EN ramping with it as a pin tied to VDD does
* The sources keep their DC values through the alter, and ngspice takes the operating point from
* them, so the DC values are set to 0 V as well, or the ramp would start with a step down from VDD.
* Inside .control {vdd/2} reads the saved node VDD, which now ramps, so the logic thresholds of
* this run are taken at half the full supply instead.
let half_supply = v(VDD)[0] / 2
set half = $&half_supply
reset
alter vvdd pwl = [ 0 0 10u $supply ]
alter vvdd dc = 0
alter ven pwl = [ 0 0 10u $supply ]
alter ven dc = 0
tran 20n 40u
let release = v(xpgate.vdd_ok) - 0.5 * v(VDD)
meas tran v_bod find v(VDD) when release=0 rise=1 >> meas.log
meas tran t_por when v(xpgate.por)=$half fall=last >> meas.log
meas tran t_pon_ramp when v(pon)=$half rise=1 >> meas.log
meas tran t_rst_n_ramp when v(rst_n)=$half rise=1 >> meas.log
meas tran pon_early max v(pon) from=0 to=t_por >> meas.log
meas tran t_bod when release=0 rise=1 >> meas.log
let bod_release_v = v_bod
let por_fall_us = t_por * 1e6
let timer_us = (t_por - t_bod) * 1e6
let ramp_pon_us = t_pon_ramp * 1e6
let ramp_rst_n_us = t_rst_n_ramp * 1e6
let ramp_pon_max_v = pon_early
print bod_release_v por_fall_us timer_us ramp_pon_us ramp_rst_n_us ramp_pon_max_v
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end
