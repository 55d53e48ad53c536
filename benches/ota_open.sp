* OTA open-loop gain into its load

.include ../build/cells/vref_bias.spice
.include ../build/cells/vref_ota.spice

vvdda VDDA 0 {vdd}
vsense VDDA vdd_ota 0
vboost boost 0 0

xbias VDDA 0 vbp vbn vbc vref_bias
xota vdd_ota 0 vbn vbp vbc boost inp inn out vref_ota

* Input common mode from a unit source into a diode, as the core's replica branch
XMCM inp vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Self-heating is far below 0.01 K at this current and stalls the model at zero current.
XQCM inp inp 0 0 npn13G2 Nx=1 selft=0

* Load, 4 pF of cap_cmim
xload out 0 cap_cmim w=51.6u l=51.6u

* Loop closed at DC as a follower and broken for AC at the inverting input
vinject inn out dc 0 ac 1

.control
set num_threads=1
save v(inp) v(out) v(inn) v(boost) v(xota.tail) i(vsense)

* Operating point
op
let inp_v = v(inp)
let out_v = v(out)
let tail_v = v(xota.tail)
let idd_ua = 1e6 * i(vsense)
let offset_mv = 1000 * (v(out) - v(inp))
echo "inp_v = $&inp_v"
echo "out_v = $&out_v"
echo "tail_v = $&tail_v"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* A follower more than 20 mV from its input means that no DC point was found.
* The gain is then read outside the sweep, so its measure fails.
set read_hz = 0.01
if abs(offset_mv) > 20
  echo "no DC point: the follower is $&offset_mv mV off"
  set read_hz = 1e12
end

* Open-loop gain
ac dec 10 0.01 1e6
let gain_curve = db(-v(out) / v(inn))
meas ac gain_db find gain_curve at=$read_hz

* Operating point with boost high
let vdd_v = @vvdda[dc]
alter vboost dc = $&vdd_v
op
let boost_v = v(boost)
let inp_boost_v = v(inp)
let out_boost_v = v(out)
let tail_boost_v = v(xota.tail)
let idd_boost_ua = 1e6 * i(vsense)
let offset_boost_mv = 1000 * (v(out) - v(inp))
echo "boost_v = $&boost_v"
echo "inp_boost_v = $&inp_boost_v"
echo "out_boost_v = $&out_boost_v"
echo "tail_boost_v = $&tail_boost_v"
echo "idd_boost_ua = $&idd_boost_ua"
echo "offset_boost_mv = $&offset_boost_mv"

* Same guard with boost high
set read_hz = 0.01
if abs(offset_boost_mv) > 20
  echo "no DC point with boost high: the follower is $&offset_boost_mv mV off"
  set read_hz = 1e12
end

* Open-loop gain with boost high
ac dec 10 0.01 1e6
let gain_curve = db(-v(out) / v(inn))
meas ac gain_boost_db find gain_curve at=$read_hz
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end
