// Slot loop model

`timescale 1ns / 1ps

module modrail_model #(
    // Defaults are round typical values. The model bench overrides each one with its fit.

    // supply and integration step
    parameter real VDD = 3.3,
    parameter real STEP_NS = 1.0,

    // reference taps
    parameter real TAP1 = 0.5,
    parameter real TAP2 = 0.6,
    parameter real TAP3 = 0.75,
    parameter real TAP4 = 1.25,

    // feedback dividers, and the precharge dividers grounded while EQ is high
    parameter real BETA1 = 0.5,
    parameter real BETA2 = 0.5,
    parameter real BETA3 = 0.5,
    parameter real BETA4 = 0.5,
    parameter real DIVIDER_OHM = 400e3,
    parameter real PRECHARGE_OHM = 200e3,

    // off-chip hold capacitors
    parameter real HOLD_F = 1e-6,
    parameter real ESR_OHM = 0.2,

    // output switches, closed
    parameter real SWITCH1_OHM = 8.0,
    parameter real SWITCH2_OHM = 8.0,
    parameter real SWITCH3_OHM = 10.0,
    parameter real SWITCH4_OHM = 15.0,

    // pass stage: follower and pass device, as current against EAO and VSD
    parameter real PASS_K = 0.2,
    parameter real PASS_VON = 2.3,
    parameter real PASS_SLOPE_V = 0.05,
    parameter real PASS_KNEE_V = 0.1,
    parameter real PASS_LAMBDA = 0.03,
    parameter real PASS_LIMIT_V = 0.6,

    // error amplifier: gain, offset and pole seen from the feedback input
    parameter real GAIN1 = 300.0,
    parameter real GAIN2 = 300.0,
    parameter real GAIN3 = 300.0,
    parameter real GAIN4 = 400.0,
    parameter real OFFSET1 = 0.0,
    parameter real OFFSET2 = 0.0,
    parameter real OFFSET3 = 0.0,
    parameter real OFFSET4 = 0.0,
    parameter real EAO_LOW = 0.3,
    parameter real EAO_HIGH = 3.0,
    parameter real POLE1_HZ = 400e3,
    parameter real POLE2_HZ = 400e3,
    parameter real POLE3_HZ = 400e3,
    parameter real POLE4_HZ = 400e3,
    parameter real INPUT_POLE1_HZ = 5e6,
    parameter real INPUT_POLE2_HZ = 5e6,
    parameter real INPUT_POLE3_HZ = 5e6,
    parameter real INPUT_POLE4_HZ = 5e6,

    // EAO slew rates
    parameter real SLEW_FALL_V_PER_US = 5.0,
    parameter real SLEW_RISE_V_PER_US = 3.0,

    // EAO level while EQ is high
    parameter real PRESET_V = 2.4,

    // peak currents into an output as its switch closes and opens
    parameter real KICK1_CLOSE_HIGH_A = 0.0,
    parameter real KICK1_CLOSE_LOW_A = 0.0,
    parameter real KICK1_OPEN_HIGH_A = 0.0,
    parameter real KICK1_OPEN_LOW_A = 0.0,
    parameter real KICK2_CLOSE_HIGH_A = 0.0,
    parameter real KICK2_CLOSE_LOW_A = 0.0,
    parameter real KICK2_OPEN_HIGH_A = 0.0,
    parameter real KICK2_OPEN_LOW_A = 0.0,
    parameter real KICK3_CLOSE_HIGH_A = 0.0,
    parameter real KICK3_CLOSE_LOW_A = 0.0,
    parameter real KICK3_OPEN_HIGH_A = 0.0,
    parameter real KICK3_OPEN_LOW_A = 0.0,
    parameter real KICK4_CLOSE_HIGH_A = 0.0,
    parameter real KICK4_CLOSE_LOW_A = 0.0,
    parameter real KICK4_OPEN_HIGH_A = 0.0,
    parameter real KICK4_OPEN_LOW_A = 0.0,

    // hold capacitor voltages at time zero
    parameter real START1 = 0.0,
    parameter real START2 = 0.0,
    parameter real START3 = 0.0,
    parameter real START4 = 0.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slot_1us,
    input  logic       bias_ok,
    input  logic       stop,
    input  real        load1,
    input  real        load2,
    input  real        load3,
    input  real        load4,
    output logic [3:0] sel,
    output logic [3:0] on,
    output logic       eq,
    output logic       drive,
    output logic       ready,
    output real        out1,
    output real        out2,
    output real        out3,
    output real        out4,
    output real        eao,
    output real        pass_current
);

  localparam real STEP_S = STEP_NS * 1e-9;
  localparam real PI = 3.14159265358979;

  real tap[4];
  real beta[4];
  real switch_ohm[4];
  real gain[4];
  real offset[4];
  real pole[4];
  real load[4];
  real cap_v[4];
  real pin_v[4];
  real kick_close[4][2];
  real kick_open[4][2];
  real kick[4];
  logic [3:0] was_on;
  int  since_edge[4];
  logic [3:0] closing;

  real eao_mid;
  real eao_half;
  real pole_weight[4];
  real input_pole[4];
  real input_weight[4];
  real sensed;
  real vp;
  real eao_target;
  real step_v;
  real error_v;
  real current_in;
  real drawn;
  real cap_current;
  int  served;

  // Run the real sequencer
  slot_sequencer sequencer (
      .clk,
      .rst_n,
      .slot_1us,
      .bias_ok,
      .stop,
      .sel,
      .on,
      .eq,
      .drive,
      .ready
  );

  // Smooth overdrive: exponential below PASS_VON, linear above
  function automatic real softplus(input real x, input real scale);
    if (x > 30.0 * scale) return x;
    return scale * $ln(1.0 + $exp(x / scale));
  endfunction

  function automatic real tanh(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // Pass current against EAO and VSD
  // The follower sets PG, and the current limit clamps PG, so the overdrive is
  // limited before the square law, channel-length modulation and the triode knee.
  function automatic real pass_stage_current(input real eao_v, input real vsd);
    real overdrive;
    real saturated;
    overdrive = softplus(PASS_VON - eao_v, PASS_SLOPE_V);
    overdrive = overdrive / ((1.0 + (overdrive / PASS_LIMIT_V) ** 8) ** 0.125);
    saturated = PASS_K * overdrive * overdrive * (1.0 + PASS_LAMBDA * vsd);
    return (vsd > 0.0) ? saturated * tanh(vsd / (overdrive + PASS_KNEE_V)) : 0.0;
  endfunction

  initial begin
    tap = '{TAP1, TAP2, TAP3, TAP4};
    beta = '{BETA1, BETA2, BETA3, BETA4};
    switch_ohm = '{SWITCH1_OHM, SWITCH2_OHM, SWITCH3_OHM, SWITCH4_OHM};
    gain = '{GAIN1, GAIN2, GAIN3, GAIN4};
    offset = '{OFFSET1, OFFSET2, OFFSET3, OFFSET4};
    kick_close = '{'{KICK1_CLOSE_HIGH_A, KICK1_CLOSE_LOW_A}, '{KICK2_CLOSE_HIGH_A, KICK2_CLOSE_LOW_A},
                   '{KICK3_CLOSE_HIGH_A, KICK3_CLOSE_LOW_A}, '{KICK4_CLOSE_HIGH_A, KICK4_CLOSE_LOW_A}};
    kick_open = '{'{KICK1_OPEN_HIGH_A, KICK1_OPEN_LOW_A}, '{KICK2_OPEN_HIGH_A, KICK2_OPEN_LOW_A},
                  '{KICK3_OPEN_HIGH_A, KICK3_OPEN_LOW_A}, '{KICK4_OPEN_HIGH_A, KICK4_OPEN_LOW_A}};
    was_on = '0;
    closing = '0;
    since_edge = '{2, 2, 2, 2};
    cap_v = '{START1, START2, START3, START4};
    pin_v = '{START1, START2, START3, START4};
    eao_mid = 0.5 * (EAO_HIGH + EAO_LOW);
    eao_half = 0.5 * (EAO_HIGH - EAO_LOW);
    pole = '{POLE1_HZ, POLE2_HZ, POLE3_HZ, POLE4_HZ};
    input_pole = '{INPUT_POLE1_HZ, INPUT_POLE2_HZ, INPUT_POLE3_HZ, INPUT_POLE4_HZ};
    foreach (pole[channel]) begin
      pole_weight[channel] = 1.0 - $exp(-2.0 * PI * pole[channel] * STEP_S);
      input_weight[channel] = 1.0 - $exp(-2.0 * PI * input_pole[channel] * STEP_S);
    end
    sensed = 0.0;
    eao = PRESET_V;
    pass_current = 0.0;
    vp = 0.0;
  end

  // Step the loop
  always #(STEP_NS) begin
    load = '{load1, load2, load3, load4};

    // Find the channel whose switch conducts
    served = -1;
    for (int channel = 0; channel < 4; channel++) if (on[channel] && drive) served = channel;

    // Error amplifier: preset while EQ is high, two poles while conducting
    // The equaliser ties the two inputs in phase B, so the error reaches the input pair
    // through the input pole from zero once the taps are switched in.
    if (eq) begin
      eao = PRESET_V;
      sensed = 0.0;
    end else if (served >= 0) begin
      error_v = beta[served] * pin_v[served] - tap[served] - offset[served];
      sensed = sensed + input_weight[served] * (error_v - sensed);
      eao_target = eao_mid + eao_half * tanh(gain[served] * sensed / eao_half);
      step_v = pole_weight[served] * (eao_target - eao);
      if (step_v > SLEW_RISE_V_PER_US * STEP_NS * 1e-3) step_v = SLEW_RISE_V_PER_US * STEP_NS * 1e-3;
      if (step_v < -SLEW_FALL_V_PER_US * STEP_NS * 1e-3) step_v = -SLEW_FALL_V_PER_US * STEP_NS * 1e-3;
      eao = eao + step_v;
    end

    // Pass current through the closed switch, with VP solved by iteration
    if (served >= 0) begin
      for (int pass = 0; pass < 4; pass++) begin
        vp = pin_v[served] + pass_current * switch_ohm[served];
        pass_current = pass_stage_current(eao, VDD - vp);
      end
    end else begin
      pass_current = 0.0;
    end

    // Show the switch edges' current peaks on the pins
    // The gate edges push sub-nanosecond spikes of about 1 pC through the ESR. The pin shows
    // each peak for one step, and the cap is left without their charge.
    foreach (kick[channel]) begin
      if (on[channel] != was_on[channel]) begin
        since_edge[channel] = 0;
        closing[channel] = on[channel];
      end else if (since_edge[channel] < 2) begin
        since_edge[channel]++;
      end
      was_on[channel] = on[channel];
      if (since_edge[channel] < 2)
        kick[channel] = closing[channel] ? kick_close[channel][since_edge[channel]] : kick_open[channel][since_edge[channel]];
      else
        kick[channel] = 0.0;
    end

    // Charge each hold capacitor through its ESR
    foreach (cap_v[channel]) begin
      current_in = (channel == served) ? pass_current : 0.0;
      drawn = load[channel] + pin_v[channel] / DIVIDER_OHM;
      if (eq) drawn = drawn + pin_v[channel] / PRECHARGE_OHM;
      cap_current = current_in - drawn;
      cap_v[channel] = cap_v[channel] + cap_current * STEP_S / HOLD_F;
      pin_v[channel] = cap_v[channel] + (cap_current + kick[channel]) * ESR_OHM;
    end

    out1 = pin_v[0];
    out2 = pin_v[1];
    out3 = pin_v[2];
    out4 = pin_v[3];
  end

endmodule
