`include "disciplines.vams"

module cusp_receiver_model(a, b, ro, en, fs, can, hold, vdda, vccd, vss);
    inout a, b, ro, en, fs, can, hold, vdda, vccd, vss;
    electrical a, b, ro, en, fs, can, hold, vdda, vccd, vss;

    // states: volts on a one-ohm, tau-farad node
    // defaults: the model bench's fit at tt on the extracted core
    electrical network, stage1, stage2, comparator, shifter, bias;

    // network, each wire into its input node
    parameter real k_a = 0.0798 from (0:1);
    parameter real k_b = 0.0798 from (0:1);
    parameter real vcm_ratio = 0.503 from (0:1);
    parameter real r_bus = 59.2e3 from (0:inf);
    parameter real v_bus_open = 1.95;
    parameter real k_feedback = 0.00057 from [0:1);
    parameter real tau_network = 5.2e-9 from (0:inf);

    // mode legs, as the bus-referred threshold's move per volt of vdda
    parameter real shift_failsafe = -0.0333;
    parameter real shift_iso = 0.212;

    // preamp, two resistively loaded pairs
    parameter real offset = 0;
    parameter real gain1 = 12.2 from (0:inf);
    parameter real limit1 = 1.28 from (0:inf);
    parameter real tau1 = 3.26e-9 from (0:inf);
    parameter real miller1 = 0.112e-9 from [0:inf);
    parameter real gain2 = 11.6 from (0:inf);
    parameter real limit2 = 1.80 from (0:inf);
    parameter real tau2 = 1.27e-9 from (0:inf);

    // comparator and output stage
    parameter real gain_comparator = 22.6 from (0:inf);
    parameter real tau_comparator = 0.79e-9 from (0:inf);
    parameter real gain_inverters = 50 from (0:inf);
    parameter real tau_output = 1.34e-9 from (0:inf);
    parameter real gain_output = 90 from (0:inf);

    // bias and supply
    parameter real tau_bias = 200e-9 from (0:inf);
    parameter real i_active = 0.41e-3 from [0:inf);
    parameter real v_logic_edge = 0.02 from (0:inf);
    parameter real r_output = 100 from (0:inf);

    // tanh that cannot overflow during newton steps
    analog function real squash;
        input x;
        real x;
        squash = tanh(min(max(x, -30), 30));
    endfunction

    real vdd, vcm, input_a, input_b, decision, swing;
    real enabled, held, live, level, failsafe, iso;

    analog begin
        vdd = V(vdda, vss);
        vcm = vcm_ratio * vdd;
        swing = vdd / 2;

        // bus load of each wire
        I(a, vss) <+ (V(a, vss) - v_bus_open) / r_bus;
        I(b, vss) <+ (V(b, vss) - v_bus_open) / r_bus;

        // enable, and the mode pins decoded as in the bias block: can wins, both need en
        enabled = 0.5 + 0.5 * squash((V(en, vss) - V(vccd, vss) / 2) / v_logic_edge);
        iso = enabled * (0.5 + 0.5 * squash((V(can, vss) - V(vccd, vss) / 2) / v_logic_edge));
        failsafe = (enabled - iso) * (0.5 + 0.5 * squash((V(fs, vss) - V(vccd, vss) / 2) / v_logic_edge));

        // network: attenuation, common-mode path, hysteresis feedback and the mode legs
        decision = squash(gain_inverters * V(comparator) / swing);
        input_a = k_a * (V(a, vss) - vcm);
        input_b = k_b * (V(b, vss) - vcm);
        I(network) <+ V(network) - (input_a - input_b + k_feedback * vdd * decision
                                    - 0.5 * (k_a + k_b) * vdd * (failsafe * shift_failsafe + iso * shift_iso));
        I(network) <+ ddt(tau_network * V(network));

        // preamp
        I(stage1) <+ V(stage1) - limit1 * squash(gain1 * (V(network) - offset) / limit1);
        I(stage1) <+ ddt(tau1 * V(stage1) + miller1 * V(stage2));
        I(stage2) <+ V(stage2) - limit2 * squash(gain2 * V(stage1) / limit2);
        I(stage2) <+ ddt(tau2 * V(stage2));

        // comparator, limited to half the supply each way
        I(comparator) <+ V(comparator) - swing * squash(gain_comparator * V(stage2) / swing);
        I(comparator) <+ ddt(tau_comparator * V(comparator));

        // level shifter and output buffer
        I(shifter) <+ V(shifter) - decision;
        I(shifter) <+ ddt(tau_output * V(shifter));

        // bias settles after en
        I(bias) <+ V(bias) - enabled;
        I(bias) <+ ddt(tau_bias * V(bias));
        I(vdda, vss) <+ i_active * V(bias);

        // ro is high while held, off or settling
        held = 0.5 + 0.5 * squash((V(hold, vss) - V(vccd, vss) / 2) / v_logic_edge);
        live = 0.5 + 0.5 * squash((V(bias) - 0.95) / 0.01);
        level = 0.5 + 0.5 * squash(gain_output * V(shifter));
        I(ro, vss) <+ (V(ro, vss) - V(vccd, vss) * (1 - (1 - held) * live * (1 - level))) / r_output;
    end
endmodule
