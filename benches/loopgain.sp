* OTA loop gain in every phase, idle and boosted

.include ../build/cells/vref_bias.spice
.include ../build/cells/vref_core.spice
.include ../build/cells/vref_ota.spice
.include ../build/cells/vref_sh.spice
.include next_stage.spice

vvdda VDDA 0 {vdd}

* Boost level (0 idle, 1 the start-up cycles with three times the tail)
.param boost=0
vboost boost 0 {vdd*boost}

* Static phase levels (1 reset, 2 amplify, 3 hold)
.param phase=1
vph1 ph1 0 {vdd*(phase==1)}
vph2 ph2 0 {vdd*(phase>=2)}
vph3 ph3 0 {vdd*(phase==3)}

xbias VDDA 0 vbp vbn vbc vref_bias
xcore VDDA 0 vbp boost ph1 ph2 inp N out vref_core
* The OTA's own supply branch reads its current
vota VDDA vdda_ota 0
xota vdda_ota 0 vbn vbp vbc boost inp ginn out vref_ota

* One NMOS unit on vbn reads the bias unit current
vunit VDDA dunit 0
xunit dunit vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh VDDA 0 ph3 out VREF vref_sh

* Loop broken at the OTA inverting input
* The loop is measured once with vinject and once with iinject, and the two are
* combined so that the OTA's input capacitance does not bias the result.
vinject ginn N dc 0 ac 1
iinject 0 N dc 0 ac 0

* DC paths for the operating point
* In amplify and hold, N is reached only through C_F, so rdc closes the loop at DC.
* Its pole and zero lie below 1 kHz, far under every crossover. Keep it a resistor:
* a 1 GH inductor in its place made the operating point fail at random corners.
rdc out N 1e9
* Outside hold, VREF and the middle node of the stacked switch are set only by
* picoamp leakage, which the operating point cannot resolve. 1 GOhm to out holds
* both within 10 mV and loads out by 2 nS.
rhold VREF out 1e9
rmid xsh.mid out 1e9

* Next stage, comparator in reset
vcmp VCMP 0 {vdd}
xload VREF ref 0 VCMP 0 next_stage
xref VCMP 0 ref next_stage_supply

.control
set num_threads=1
set phases = ( reset amplify hold )
foreach level 0 1
  foreach phase 1 2 3
    if $level = 0
      set name = $phases[$phase]
    else
      set name = {$phases[$phase]}_boost
    end
    echo "loop gain in the $name setting"
    alterparam phase=$phase
    alterparam boost=$level

    * Record the operating point
    * ac solves the same point again from the same start, so these are the values it uses.
    reset
    op
    let out_v = v(out)
    let n_v = v(N)
    let vref_v = v(VREF)
    let ota_ua = i(vota) * 1e6
    let unit_na = i(vunit) * 1e9
    print out_v n_v vref_v ota_ua unit_na > op_{$name}.txt

    * Inject a voltage
    reset
    ac dec 20 100 1e9
    let tv = -v(N)/v(ginn)
    set voltage_plot = $curplot

    * Inject a current
    * Reset first, so that the operating point is solved from the same start as above.
    reset
    alter vinject acmag=0
    alter iinject acmag=1
    ac dec 20 100 1e9
    let ti = (1 + i(vinject))/(-i(vinject))

    * Combine the two (Middlebrook's general loop gain)
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    wrdata loop_{$name}.txt loop
  end
end
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end
