// Blarik sequencer
`timescale 1ns / 1ps
module seq (
    input  logic        clk,    // gated clock
    input  logic        ret,    // retention reset
    input  logic        we,     // write request
    input  logic        re,     // read request
    input  logic [3:0]  a,      // row address
    input  logic [15:0] d,      // write data
    output logic        pre_n,  // precharge, active low
    output logic        rwlen,  // read wordline enable
    output logic        wwlen,  // write wordline enable
    output logic        wen,    // write driver enable
    output logic        len,    // sense latch enable
    output logic [3:0]  aq,     // registered row address
    output logic [15:0] dq,     // registered write data
    output logic        rdy     // ready
);
    logic woke;  // wake edge passed
    logic rd;    // read cycle
    logic wr;    // write cycle

    // Register the access. The first rising edge after ret falls only sets woke and takes none.
    always_ff @(posedge clk or posedge ret) begin
        if (ret) begin
            woke <= 1'b0;
            rd   <= 1'b0;
            wr   <= 1'b0;
            aq   <= 4'd0;
            dq   <= 16'd0;
        end else begin
            woke <= 1'b1;
            wr   <= woke & we;
            rd   <= woke & re & ~we;
            if (woke & (we | re)) aq <= a;
            if (woke & we) dq <= d;
        end
    end

    // Drive the clock-low half of the access. Precharge stays on and the write drivers stay off
    // outside that half of a read or a write, to avoid switching those lines for nothing.
    assign pre_n = rd & ~clk;
    assign rwlen = rd & ~clk;
    assign len   = rd & ~clk;
    assign wwlen = wr & ~clk;
    assign wen   = wr & ~clk;
    assign rdy   = woke;
endmodule
