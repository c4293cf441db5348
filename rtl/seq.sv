// Blarik sequencer: one access a clock cycle, whole rows, write wins over read.
//
// Cycle (period T, duty 50%), as in the architecture's cycle table:
//   rising edge : registers we/re, a, d; the access of this cycle is fixed (write wins if both are high);
//                 len falls at once (Q holds the last word)
//   clock high  : pre_n low, every RBL precharges (the read periphery allows it only once its LEN is low);
//                 pre_n stays low through every cycle that does not read, so the precharge lines and the
//                 16 precharge gates switch only for a read
//   falling edge: read: pre_n high, rwlen and len high (the addressed RWL rises, Q follows the sense);
//                 write: wwlen and wen rise and the write assist starts its self-timed pulse; CLR holds
//                 both bitlines low first, and they take dq when CLR ends (a drive in the clock-high
//                 phase would only be discharged by CLR)
//   next rising edge: rwlen, len, pre_n, wwlen and wen fall
// Retention: ret is an asynchronous reset, active high. While it is high every output rests in its idle
// state (wen, rwlen, wwlen, len and pre_n low) and rdy is low.
// Wake: rdy is low until the first rising edge after ret falls; that edge takes no access, so the first
// access is taken at the second rising edge. The clock gate in front of this block passes no edge that
// started before ret fell (it enables only after the clock has been low with ret low).
`timescale 1ns / 1ps
module seq (
    input  logic        clk,    // gated clock CLK.~RET
    input  logic        ret,    // retention, asynchronous reset, active high
    input  logic        we,     // write request, sampled at the rising edge
    input  logic        re,     // read request, sampled at the rising edge
    input  logic [3:0]  a,      // row address
    input  logic [15:0] d,      // write data
    output logic        pre_n,  // precharge, active low: high only in the clock-low phase of a read
    output logic        rwlen,  // read wordline enable: clock low of a read cycle
    output logic        wwlen,  // write wordline enable: clock low of a write cycle (starts the pulse)
    output logic        wen,    // write drivers enabled: clock low of a write cycle
    output logic        len,    // sense latch transparent: clock low of a read cycle
    output logic [3:0]  aq,     // registered row address
    output logic [15:0] dq,     // registered write data
    output logic        rdy     // low in retention and until the first rising edge after ret falls
);
    logic woke;  // the wake edge has passed
    logic rd;    // this cycle reads
    logic wr;    // this cycle writes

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

    assign pre_n = rd & ~clk;
    assign rwlen = rd & ~clk;
    assign len   = rd & ~clk;
    assign wwlen = wr & ~clk;
    assign wen   = wr & ~clk;
    assign rdy   = woke;
endmodule
