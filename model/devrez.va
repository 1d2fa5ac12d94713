// Devrez behavioural model

`include "disciplines.vams"
`include "constants.vams"

// Input network
// Pin resistors, the pole capacitor across the pins, the coupling capacitors and the high-value
// bias resistors to a share of the supply, each per side as drawn.
module devrez_input(inp, inn, in3p, in3n, vdd, vss);
    inout inp, inn, in3p, in3n, vdd, vss;
    electrical inp, inn, in3p, in3n, vdd, vss;
    electrical pinp, pinn;

    parameter real rpin = 2k from (0:inf);
    parameter real cpole = 0.89p from [0:inf);
    parameter real ccouple = 5p from (0:inf);
    parameter real rbias = 100k from (0:inf);
    parameter real bias_ratio = 0.64 from [0:1];
    parameter real cwire = 10f from [0:inf);

    real bias;

    analog begin
        bias = bias_ratio * V(vdd, vss);

        // pin side
        I(inp, pinp) <+ V(inp, pinp) / rpin;
        I(inn, pinn) <+ V(inn, pinn) / rpin;
        I(pinp, pinn) <+ ddt(cpole * V(pinp, pinn));

        // coupling and bias
        I(pinp, in3p) <+ ddt(ccouple * V(pinp, in3p));
        I(pinn, in3n) <+ ddt(ccouple * V(pinn, in3n));
        I(in3p, vss) <+ (V(in3p, vss) - bias) / rbias + ddt(cwire * V(in3p, vss));
        I(in3n, vss) <+ (V(in3n, vss) - bias) / rbias + ddt(cwire * V(in3n, vss));
    end
endmodule

// Neag 2 biquad
// Every node is one internal node that carries the differential voltage, and every value is
// per side: a cell's g is the transconductance of one input device, gN the node's summed
// output conductance and CN its capacitance to ground, floating capacitors counted twice.
// The outputs drive node 1 and node 2 as plain voltages around vss.
module devrez_biquad(in1p, in1n, in2p, in2n, in3p, in3n, out1p, out1n, out2p, out2n, vss);
    inout in1p, in1n, in2p, in2n, in3p, in3n, out1p, out1n, out2p, out2n, vss;
    electrical in1p, in1n, in2p, in2n, in3p, in3n, out1p, out1n, out2p, out2n, vss;
    electrical node1, node2, node3, node4;

    parameter real g1 = 314u from [0:inf);
    parameter real g2 = 628u from [0:inf);
    parameter real g3 = 289u from [0:inf);
    parameter real g4 = 314u from [0:inf);
    parameter real g5 = 628u from [0:inf);
    parameter real g6 = 628u from [0:inf);
    parameter real g6b = 628u from [0:inf);
    parameter real g7 = 816u from [0:inf);
    parameter real g8 = 816u from [0:inf);
    parameter real gn1 = 9u from [0:inf);
    parameter real gn2 = 18u from [0:inf);
    parameter real gn3 = 8u from [0:inf);
    parameter real gn4 = 10u from [0:inf);
    parameter real c1 = 10.3p from (0:inf);
    parameter real c2 = 10.3p from (0:inf);
    parameter real c3 = 5.1p from (0:inf);
    parameter real cp = 180f from (0:inf);
    parameter real cin1 = 10f from [0:inf);
    parameter real cin2 = 10f from [0:inf);
    parameter real cin3 = 25f from [0:inf);
    parameter real rout = 1 from (0:inf);

    real vin1, vin2, vin3;

    analog begin
        vin1 = V(in1p, in1n);
        vin2 = V(in2p, in2n);
        vin3 = V(in3p, in3n);

        // input gates
        I(in1p, in1n) <+ ddt(0.5 * cin1 * vin1);
        I(in2p, in2n) <+ ddt(0.5 * cin2 * vin2);
        I(in3p, in3n) <+ ddt(0.5 * cin3 * vin3);

        // node equations
        I(node1) <+ ddt(c1 * V(node1)) + gn1 * V(node1) - g1 * vin1 + g5 * V(node2);
        I(node2) <+ ddt(c2 * V(node2)) + gn2 * V(node2) - g2 * V(node1) + g3 * V(node2) - g4 * vin2 - g8 * V(node4);
        I(node3) <+ ddt(c3 * V(node3)) + gn3 * V(node3) - g7 * V(node4);
        I(node4) <+ ddt(cp * V(node4)) + gn4 * V(node4) - g6 * vin3 + g6b * V(node3);

        // outputs
        I(out1p, vss) <+ (V(out1p, vss) - 0.5 * V(node1)) / rout;
        I(out1n, vss) <+ (V(out1n, vss) + 0.5 * V(node1)) / rout;
        I(out2p, vss) <+ (V(out2p, vss) - 0.5 * V(node2)) / rout;
        I(out2n, vss) <+ (V(out2n, vss) + 0.5 * V(node2)) / rout;
    end
endmodule

// Post-amplifier
// Mid-band gain, the input coupling corner, two equal lower corners for the interstage and
// output coupling, and two equal stage poles, in the order the circuit has them.
module devrez_postamp(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical coupled1, stage1, coupled2, stage2, coupled3;

    parameter real gain = 20 from (0:inf);
    parameter real fhp1 = 2M from (0:inf);
    parameter real fhp2 = 0.3M from (0:inf);
    parameter real fpole = 90M from (0:inf);
    parameter real rout = 1 from (0:inf);

    real tau1, tau2, taup, vin;

    analog begin
        tau1 = 1 / (`M_TWO_PI * fhp1);
        tau2 = 1 / (`M_TWO_PI * fhp2);
        taup = 1 / (`M_TWO_PI * fpole);
        vin = V(inp, inn);

        // input coupling
        I(coupled1) <+ ddt(tau1 * (V(coupled1) - vin)) + V(coupled1);

        // first stage
        I(stage1) <+ ddt(taup * V(stage1)) + V(stage1) - gain * V(coupled1);

        // interstage coupling
        I(coupled2) <+ ddt(tau2 * (V(coupled2) - V(stage1))) + V(coupled2);

        // second stage
        I(stage2) <+ ddt(taup * V(stage2)) + V(stage2) - V(coupled2);

        // output coupling
        I(coupled3) <+ ddt(tau2 * (V(coupled3) - V(stage2))) + V(coupled3);

        // outputs
        I(outp, vss) <+ (V(outp, vss) - 0.5 * V(coupled3)) / rout;
        I(outn, vss) <+ (V(outn, vss) + 0.5 * V(coupled3)) / rout;
    end
endmodule

// Envelope detector and its replica
// The rectifier law is level + slope * knee * ln(cosh(v / knee)), fitted to the detector's DC
// curve. The replica reads the same law at the threshold, a share of the supply, so det - rep
// is the comparator's input. Three equal sections average both.
module devrez_detector(inp, inn, det, rep, vdd, vss);
    inout inp, inn, det, rep, vdd, vss;
    electrical inp, inn, det, rep, vdd, vss;
    electrical avg1, avg2, avg3, ref1, ref2, ref3;

    parameter real level = 0.5;
    parameter real slope = 0.4 from (0:inf);
    parameter real knee = 50m from (0:inf);
    parameter real curve = 0;
    parameter real vth_ratio = 0.141 from [0:1];
    parameter real tau = 0.15u from (0:inf);
    parameter real rout = 1 from (0:inf);

    real vin, vth, rectified, reference;

    // law in a form that does not overflow
    analog function real law;
        input v, level, slope, knee, curve;
        real v, level, slope, knee, curve, x;
        begin
            x = abs(v) / knee;
            law = level + slope * knee * (x + ln(1 + exp(-2 * x)) - ln(2)) + curve * v * v;
        end
    endfunction

    analog begin
        vin = V(inp, inn);
        vth = vth_ratio * V(vdd, vss);
        rectified = law(vin, level, slope, knee, curve);
        reference = law(vth, level, slope, knee, curve);

        // averaging sections
        I(avg1) <+ ddt(tau * V(avg1)) + V(avg1) - rectified;
        I(avg2) <+ ddt(tau * V(avg2)) + V(avg2) - V(avg1);
        I(avg3) <+ ddt(tau * V(avg3)) + V(avg3) - V(avg2);
        I(ref1) <+ ddt(tau * V(ref1)) + V(ref1) - reference;
        I(ref2) <+ ddt(tau * V(ref2)) + V(ref2) - V(ref1);
        I(ref3) <+ ddt(tau * V(ref3)) + V(ref3) - V(ref2);

        // outputs
        I(det, vss) <+ (V(det, vss) - V(avg3)) / rout;
        I(rep, vss) <+ (V(rep, vss) - V(ref3)) / rout;
    end
endmodule

// Hysteretic comparator
// The state follows tanh of the input plus its own feedback, so it holds either sign until the
// input crosses the far trip level. Its time constant sets the delay, and the output swings
// between the rails.
module devrez_comparator(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical state;

    parameter real offset = 0;
    parameter real feedback = 3m from (0:inf);
    parameter real sharpness = 0.3m from (0:inf);
    parameter real tau = 20n from (0:inf);
    parameter real rout = 100 from (0:inf);

    analog begin
        // state
        I(state) <+ ddt(tau * V(state)) + V(state)
            - tanh((V(inp, inn) - offset + feedback * V(state)) / sharpness);

        // output
        I(out, vss) <+ (V(out, vss) - 0.5 * (1 + V(state)) * V(vdd, vss)) / rout;
    end
endmodule
