// Behavioural model of the D-band upconverter at its analog pins

`include "constants.vams"
`include "disciplines.vams"

module upconverter(ifp, ifn, lo, rf, en, vcc, gnd);
    inout ifp, ifn, lo, rf, en, vcc, gnd;
    electrical ifp, ifn, lo, rf, en, vcc, gnd;
    electrical if_current, lo_current;

    // IF port, differential
    (*type="instance"*) parameter real if_conductance = 0 from [0:inf);
    (*type="instance"*) parameter real if_capacitance = 0 from [0:inf);
    (*type="instance"*) parameter real if_inductance = 0 from [0:inf);

    // LO port
    (*type="instance"*) parameter real lo_conductance = 0 from [0:inf);
    (*type="instance"*) parameter real lo_capacitance = 0 from [0:inf);
    (*type="instance"*) parameter real lo_inductance = 0 from [0:inf);

    // Conversion and LO leakage
    (*type="instance"*) parameter real transconductance = 0;
    (*type="instance"*) parameter real limit_voltage = 1 from (0:inf);
    (*type="instance"*) parameter real lo_amplitude = 1 from (0:inf);
    (*type="instance"*) parameter real leak_conductance = 0;
    (*type="instance"*) parameter real leak_capacitance = 0;
    (*type="instance"*) parameter real output_resistance = 50 from (0:inf);

    // Supply and power-down
    (*type="instance"*) parameter real supply_current = 0 from [0:inf);
    (*type="instance"*) parameter real en_threshold = 0.6;
    (*type="instance"*) parameter real en_width = 0.03 from (0:inf);

    real on, v_if, v_lo, mixed;

    analog begin
        on = 0.5 * (1 + tanh((V(en, gnd) - en_threshold) / en_width));
        v_if = V(ifp, ifn);
        v_lo = V(lo, gnd);

        // Port admittances
        I(ifp, ifn) <+ if_conductance * v_if + ddt(if_capacitance * v_if);
        I(lo, gnd) <+ lo_conductance * v_lo + ddt(lo_capacitance * v_lo);

        // An inductive port keeps its inductor current as the voltage of an internal node
        // (1 V per A). A port without one ties that node to ground, so it stays solvable at DC.
        if (if_inductance > 0) begin
            I(if_current, gnd) <+ ddt(if_inductance * V(if_current, gnd)) - v_if;
            I(ifp, ifn) <+ V(if_current, gnd);
        end else
            I(if_current, gnd) <+ V(if_current, gnd);
        if (lo_inductance > 0) begin
            I(lo_current, gnd) <+ ddt(lo_inductance * V(lo_current, gnd)) - v_lo;
            I(lo, gnd) <+ V(lo_current, gnd);
        end else
            I(lo_current, gnd) <+ V(lo_current, gnd);

        // Conversion and leakage into the RF port, a Norton source
        mixed = transconductance * limit_voltage * tanh(v_if / limit_voltage) * v_lo / lo_amplitude;
        I(gnd, rf) <+ on * (mixed + leak_conductance * v_lo + leak_capacitance * ddt(v_lo));
        I(rf, gnd) <+ V(rf, gnd) / output_resistance;

        // Supply
        I(vcc, gnd) <+ on * supply_current;
    end
endmodule
