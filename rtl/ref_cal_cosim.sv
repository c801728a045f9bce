// Calibration logic for d_cosim
`timescale 1ns / 1ps

// ngspice's Icarus shim maps the first bit of an XSPICE port list to the
// most significant bit of a vector, so a deck lists din as [cmp ready rst_n clk]
// and dout as [done half code4 code3 code2 code1 code0 strobe track sample swap].
module ref_cal_cosim (
    input  logic [3:0]  din,
    output logic [10:0] dout
);

    logic [4:0] code;
    logic       swap;
    logic       sample;
    logic       track;
    logic       strobe;
    logic       half;
    logic       done;

    ref_cal calibration (
        .clk   (din[0]),
        .rst_n (din[1]),
        .ready (din[2]),
        .cmp   (din[3]),
        .swap  (swap),
        .sample(sample),
        .track (track),
        .strobe(strobe),
        .code  (code),
        .half  (half),
        .done  (done)
    );

    assign dout = {done, half, code, strobe, track, sample, swap};

endmodule
