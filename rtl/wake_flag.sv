// Wake flag latch

`timescale 1ns / 1ps

module wake_flag (
    input  logic cmp,
    input  logic clr_n,
    output logic wake
);

    // Place the reset latch by hand. Yosys lowers a behavioural latch with a clear into a plain
    // latch with clr_n on its data pin and cmp | !clr_n on its gate, so every release races the
    // gate's closing edge from the same pin. Static timing does not see that race because clr_n
    // is no clock, while it does check the reset pin's recovery and removal against the gate.
    //
    // The clear is level-sensitive and dominant, so a tone that is present when clr_n rises sets
    // the flag at once. No synchroniser is placed because this block has no clock, and the data
    // path samples wake behind its own. No glitch filter is placed either, because the detector
    // averages over about 0.4 us and the comparator has hysteresis.
    sg13g2_dlhrq_1 flag (
        .D(1'b1),
        .GATE(cmp),
        .RESET_B(clr_n),
        .Q(wake)
    );

endmodule
