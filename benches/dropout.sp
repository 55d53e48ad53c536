* Supply dropout with EN tied high

.include macro.spice
.include ../build/seq/vref_seq_gl.spice
.option chgtol=1e-16

* Solve with the default solver
* Under KLU the operating point that starts the transient failed at fast with the power gating
* drawn, even with the shunts below, and converged under the default solver at every corner.

* Tie every node to ground through 1 TOhm
* With the macro off, most analog nodes are held by leakage alone, and once the power gating was
* drawn the operating point failed in the line deck at tt and, under KLU, in the supply and
* dropout decks. A shunt draws at most 1.3 pA, and none is set in the power-down deck.
.option rshunt=1e12

* Solve by the trapezoidal rule to a relative tolerance of 2e-4
.option reltol=2e-4 method=trap

* Supply on, off for 5 us from 21.5 us, back in 10 us
* READY rises at 18.5 us at every corner, so the supply falls from 20.5 us. The record ends three
* whole cycles after READY rises again at the slow corner (61.5 us), the last to do so.
vvdd VDD 0 PWL(0 {vdd} 20.5u {vdd} 21.5u 0 26.5u 0 36.5u {vdd})
ren VDD EN 1k
vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 0.495u 1u)
rclk clk_src CLK 1k

* Start with the enable latch clear
* The latch sets on the first falling CLK edge and READY is high at 18.5 us. The
* operating point with the rails on does not converge at the slow corner, so the run starts
* with them off. The sequencer is the gate-level netlist, because d_cosim clears its state
* when rst_n falls with the supply, while kit flops keep theirs as charge.
.ic v(xdut.xpgate.on_q)=0 v(xdut.xpgate.on_qb)={vdd}

.save v(VREF) v(READY) v(VDD)
.control
tran 10n 74.5u
wrdata dropout.txt v(VREF) v(READY) v(VDD)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc
