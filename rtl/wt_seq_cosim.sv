// Wiltune sequencer co-simulation top

`timescale 1ns/1ps

// The ports are ascending vectors because d_cosim (ivlng) maps its bit k to
// the k-th bit from the left. INPUTS is [EN CLK TRIM0..TRIM5] and OUTPUTS is
// [BIASEN CODE0..CODE5 MUTE READY], in the order of the XSPICE vectors.
module wt_seq_cosim (
    input  logic [0:7] INPUTS,
    output logic [0:8] OUTPUTS
);

    logic [5:0] code;
    logic       biasen;
    logic       mute;
    logic       ready;

    wt_seq sequencer (
        .EN     (INPUTS[0]),
        .CLK    (INPUTS[1]),
        .TRIM   ({INPUTS[7], INPUTS[6], INPUTS[5], INPUTS[4], INPUTS[3], INPUTS[2]}),
        .BIASEN (biasen),
        .CODE   (code),
        .MUTE   (mute),
        .READY  (ready)
    );

    assign OUTPUTS = {biasen, code[0], code[1], code[2], code[3], code[4], code[5], mute, ready};

endmodule
