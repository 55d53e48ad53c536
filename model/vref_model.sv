// Real-number model of the reference

`timescale 1ns / 1ps

module vref_model #(
  // run
  parameter real TEMP_C = 27.0,
  parameter real STEP_NS = 5.0,

  // npn13G2 unit, diode law at T_NOM
  parameter real T_NOM = 300.15,
  parameter real IS = 7.4e-18,
  parameter real N_EMISSION = 1.0,
  parameter real XTI = 3.0,
  parameter real EG = 1.12,
  parameter real Q1_UNITS = 8.0,
  parameter real Q8_UNITS = 64.0,

  // bias unit current, I(T) = BIAS_UNIT (T / T_NOM) ^ BIAS_EXPONENT
  parameter real BIAS_UNIT = 247e-9,
  parameter real BIAS_EXPONENT = 1.16,
  parameter real BIAS_TAU_NS = 870.0,
  parameter real Q1_FEED = 6.0,
  parameter real Q8_FEED = 2.0,
  parameter real Q8_FEED_TC = 0.0,
  parameter real REPLICA_FEED = 1.0,
  parameter real BOOST_FEED = 3.0,

  // capacitors on the summing node N
  parameter real C_F = 0.64e-12,
  parameter real C_A = 0.26e-12,
  parameter real C_B = 1.92e-12,
  parameter real C_N = 0.10e-12,
  parameter real C_FO = 0.0,

  // grounded capacitance of the diode nodes besides C_F, C_A and C_B:
  // decoupling cap_cmim, the npn units and the wiring
  parameter real C_D1 = 2.3e-12,
  parameter real C_D8 = 2.0e-12,

  // OTA, its output between ground and the rail
  parameter real VDDA = 1.2,
  parameter real GAIN = 1900.0,
  parameter real GAIN_BOOST = 1150.0,
  parameter real TAU_RESET_NS = 20.0,
  parameter real TAU_RESET_BOOST_NS = 20.0,
  parameter real TAU_AMPLIFY_NS = 100.0,
  parameter real TAU_AMPLIFY_BOOST_NS = 40.0,
  parameter real TAU_HOLD_NS = 200.0,
  parameter real TAU_HOLD_BOOST_NS = 100.0,

  // switches, hold capacitor and next stage
  parameter real Q_RESET = 0.0,
  parameter real C_HOLD = 4.05e-12,
  parameter real Q_HOLD = 0.0,
  parameter real I_LEAK = 0.0,
  parameter real Q_KICK_RISE = 0.0,
  parameter real Q_KICK_FALL = 0.0,
  parameter real CLOCK_PERIOD_NS = 1000.0,
  parameter real CLOCK_DUTY = 0.5,
  parameter real CLOCK_DELAY_NS = 500.0
) (
  input  logic on,
  input  logic ph1,
  input  logic ph2,
  input  logic ph3,
  input  logic boost,
  output real  vref
);

  localparam real KQ = 8.617333e-5;
  localparam real T_K = TEMP_C + 273.15;
  localparam real VT = KQ * T_K;
  localparam real C_TOT = C_F + C_A + C_B + C_N + C_FO;

  real bias, i1, i8, vbe1, vbe8, vrep, out, target, gain, tau_output, tau_hold;
  real vbe1_reset, vn_reset;
  real phase_ns, last_phase_ns;

  // Diode law of one branch
  function automatic real diode(input real current, input real units);
    real saturation;
    saturation = units * IS * $pow(T_K / T_NOM, XTI / N_EMISSION)
                 * $exp((T_K / T_NOM - 1.0) * EG / (N_EMISSION * VT));
    if (current <= 0.0) return 0.0;
    return N_EMISSION * VT * $ln(current / saturation + 1.0);
  endfunction

  // One step of a diode node fed by a current source into its capacitance:
  // C dv/dt = I_feed (1 - exp((v - v_law) / (N VT))), v_law the diode law at I_feed.
  // Solved exactly over the step: exp(-(v - v_law) / (N VT)) - 1 decays with
  // tau = C N VT / I_feed, so a dip recovers at I_feed / C and a small error
  // with the diode's small-signal time constant.
  function automatic real diode_node(input real v, input real current, input real units, input real farads);
    real law, nvt, tau_s, y;
    if (current <= 0.0) return v;
    law = diode(current, units);
    if (farads <= 0.0) return law;  // a node with no capacitance follows its law at once
    nvt = N_EMISSION * VT;
    tau_s = farads * nvt / current;
    y = $exp(-(v - law) / nvt);
    y = 1.0 + (y - 1.0) * $exp(-STEP_NS * 1e-9 / tau_s);
    return law - nvt * $ln(y);
  endfunction

  initial begin
    bias = 0.0;
    vbe1 = 0.0;
    vbe8 = 0.0;
    vrep = 0.0;
    out = 0.0;
    vref = 0.0;
    vbe1_reset = 0.0;
    vn_reset = 0.0;
    last_phase_ns = CLOCK_PERIOD_NS;
  end

  // Reset to amplify: sample VBE1 and N, then share charge on the diode nodes.
  // N stays at the virtual ground across the edge. C_A lands on VBE1 from
  // ground, C_B leaves VBE1 and lands on VBE8 still holding VBE1.
  always @(negedge ph1) begin
    vbe1_reset = vbe1;
    vn_reset = out;
    if (on) begin
      vbe8 = (C_D8 * vbe8 + C_B * vbe1) / (C_D8 + C_B);
      vbe1 = C_D1 * vbe1 / (C_D1 + C_A);
    end
  end

  // Amplify to reset: C_A leaves VBE1, C_F lands on it from the output and
  // C_B from VBE8
  always @(posedge ph1)
    if (on) vbe1 = (C_D1 * vbe1 + C_F * out + C_B * vbe8) / (C_D1 + C_F + C_B);

  // Release the hold switch's channel charge onto VREF
  always @(negedge ph3) if (on) vref = vref + Q_HOLD / C_HOLD;

  always #(STEP_NS) begin
    // Start the bias and the diodes from the rail
    if (on)
      bias = bias + (BIAS_UNIT * $pow(T_K / T_NOM, BIAS_EXPONENT) - bias) * (1.0 - $exp(-STEP_NS / BIAS_TAU_NS));
    else
      bias = 0.0;
    // The diode nodes recover from the charge of the phase edges with the
    // switched capacitors that sit on them in this phase; the replica is
    // taken at its diode law
    i1 = Q1_FEED * bias;
    i8 = Q8_FEED * (1.0 + Q8_FEED_TC * (T_K - T_NOM)) * bias;
    if (!on) begin
      vbe1 = 0.0;
      vbe8 = 0.0;
    end else if (ph2) begin
      vbe1 = diode_node(vbe1, i1, Q1_UNITS, C_D1 + C_A);
      vbe8 = diode_node(vbe8, i8, Q8_UNITS, C_D8 + C_B);
    end else begin
      vbe1 = diode_node(vbe1, i1, Q1_UNITS, C_D1 + C_F + C_B);
      vbe8 = diode_node(vbe8, i8, Q8_UNITS, C_D8);
    end
    vrep = diode((REPLICA_FEED + (boost ? BOOST_FEED : 0.0)) * bias, 1.0);

    gain = boost ? GAIN_BOOST : GAIN;
    if (ph1) tau_output = boost ? TAU_RESET_BOOST_NS : TAU_RESET_NS;
    else     tau_output = boost ? TAU_AMPLIFY_BOOST_NS : TAU_AMPLIFY_NS;
    tau_hold = boost ? TAU_HOLD_BOOST_NS : TAU_HOLD_NS;

    // Follow the replica in reset, conserve the charge on N in amplify
    // The switches connect C_F's bottom plate to VBE1 and C_A's to ground in
    // reset, then C_F to the output, C_A to VBE1 and C_B from VBE1 to VBE8, so
    // VREF = (1 - C_A/C_F) VBE1 + (C_B/C_F) dVBE, not (C_A VBE1 + C_B dVBE)/C_F.
    // N sits at vrep - out/A in amplify, which gives the (C_TOT/C_F)(VBE1 - VREF)/A error.
    if (!on)
      target = 0.0;
    else if (ph1)
      target = vrep * gain / (1.0 + gain);
    else if (ph2)
      target = ((C_F + C_B) * vbe1_reset - C_A * vbe1 - C_B * vbe8
                + C_TOT * vrep - (C_TOT - C_FO) * vn_reset - Q_RESET)
               / (C_F + C_FO + C_TOT / gain);
    else
      target = out;

    // Settle the output and the hold capacitor: in amplify the output follows
    // the charge equation's target, which moves with VBE1 and VBE8, with the
    // OTA's own closed-loop time constant
    out = out + (target - out) * (1.0 - $exp(-STEP_NS / tau_output));
    // While the diode nodes still charge at start-up, the target can lie
    // beyond the rails, where the output stops
    if (out < 0.0) out = 0.0;
    if (out > VDDA) out = VDDA;
    if (on && ph3)
      vref = vref + (out - vref) * (1.0 - $exp(-STEP_NS / tau_hold));
    else
      vref = vref - I_LEAK * STEP_NS * 1e-9 / C_HOLD;

    // Kick VREF at the comparator's strobe edges
    phase_ns = $realtime - CLOCK_DELAY_NS;
    if (phase_ns >= 0.0) begin
      phase_ns = phase_ns - CLOCK_PERIOD_NS * $floor(phase_ns / CLOCK_PERIOD_NS);
      if (phase_ns < last_phase_ns)
        vref = vref + Q_KICK_RISE / C_HOLD;
      else if (last_phase_ns < CLOCK_DUTY * CLOCK_PERIOD_NS && phase_ns >= CLOCK_DUTY * CLOCK_PERIOD_NS)
        vref = vref + Q_KICK_FALL / C_HOLD;
      last_phase_ns = phase_ns;
    end
  end

endmodule
