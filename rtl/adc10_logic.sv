// Conversion logic of adc10: sequencer, digit correction and output register.
`timescale 1ns/1ps

module adc10_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dp,
    input  logic       dn,
    output logic       trk,
    output logic       first,
    output logic       en1,
    output logic       en2,
    output logic       valid,
    output logic [9:0] dout
);

    logic [3:0]  cycle;
    logic [10:0] sum;
    logic        ready;         // the chain holds a whole frame

    adc10_ctrl ctrl (
        .clk, .rst_n, .cycle, .trk, .first, .en1, .en2
    );

    adc10_correct correct (
        .clk, .rst_n, .cycle, .dp, .dn, .sum
    );

    assign ready = cycle == 4'd11;

    // OUTPUT REGISTER
    // The first frame after reset is valid, so the common-mode loop must settle during reset. Reset
    // holds the sequencer in tracking while the clock generator keeps clocking the CMFB, and rst_n
    // must be held low with clk running for at least 1 us (four cycles) at power-up.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            valid <= 1'b0;
            dout <= 10'd0;
        end else begin
            valid <= ready;
            if (ready)
                dout <= sum[10:1];
        end

endmodule

// Single input and output vectors keep the port order fixed under d_cosim.
module adc10_logic_cosim (
    input  logic [3:0]  in,     // dp dn rst_n clk
    output logic [14:0] out     // trk first en1 en2 valid dout[9:0]
);

    adc10_logic logic_core (
        .clk(in[0]), .rst_n(in[1]), .dp(in[3]), .dn(in[2]),
        .trk(out[14]), .first(out[13]), .en1(out[12]), .en2(out[11]),
        .valid(out[10]), .dout(out[9:0])
    );

endmodule
