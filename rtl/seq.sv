`timescale 1ns/1ps
// seq: power-up sequencer of wurx

module seq #(
    parameter int N_SYNC = 2,
    parameter int N_ARST = 8,
    parameter int N_FRST = 12,
    parameter int N_CEN  = 24,
    parameter int N_VALID = 26
) (
    input  logic clk8,
    input  logic en,
    input  logic dec,
    output logic frst,
    output logic arst,
    output logic cen,
    output logic valid,
    output logic det
);
    // reset synchroniser: asserted with en low, released on the N_SYNC-th clk8 edge.
    // The flops' reset is level-sensitive in silicon. A simulation that starts with en
    // already low never sees a reset edge (clk8 is parked while en is low, so no clock
    // edge comes either), so simulation alone holds the reset low for the first 1 ps and
    // then pulses it; it acts only through the real reset branches, so an unreset flop
    // still shows 'x. The hold is needed because a pulse ORed onto a reset that is high
    // from time zero makes no edge, and the synchroniser then stayed 'x.
    logic sim_por, sim_hold;
`ifdef SYNTHESIS
    assign sim_por = 1'b0;
    assign sim_hold = 1'b0;
`else
    initial begin
        sim_hold = 1'b1;
        sim_por = 1'b0;
        #0.001 sim_hold = 1'b0;
        sim_por = 1'b1;
        #0.001 sim_por = 1'b0;
    end
`endif
    wire rst = (!en && !sim_hold) || sim_por;
    logic [N_SYNC-1:0] sync;
    always_ff @(posedge clk8 or posedge rst)
        if (rst) sync <= '0;
        else     sync <= {sync[N_SYNC-2:0], 1'b1};
    wire rst_s = !sync[N_SYNC-1] || sim_por;

    // slot: the number of the slot that the coming clk8 edge starts. clkgen starts slot 0
    // (and clk8's first rising edge) as soon as en opens its gate, so the k-th edge after
    // en starts slot k-1; the synchroniser spends slots 0 and 1. Saturates at N_VALID.
    localparam int W = $clog2(N_VALID + 1);
    logic [W-1:0] slot;
    always_ff @(posedge clk8 or posedge rst_s)
        if (rst_s) begin
            slot  <= W'(N_SYNC);
            arst  <= 1'b1;
            frst  <= 1'b1;
            cen   <= 1'b0;
            valid <= 1'b0;
        end else begin
            if (slot != W'(N_VALID)) slot <= slot + 1'b1;
            if (slot == W'(N_ARST)) arst <= 1'b0;
            if (slot == W'(N_FRST)) frst <= 1'b0;
            if (slot == W'(N_CEN))  cen  <= 1'b1;
            // Mark decisions from the second after cen on. After an idle the comparator's
            // tail nodes start far from their working point, so at ss the first decision can
            // outlast its half slot and leave the last active period's output on dec.
            if (slot == W'(N_VALID)) valid <= 1'b1;
        end

    // det samples dec at clk8's fall, where ckc rises for the next decision, so that the
    // decision of the slot before has had half a slot to resolve. Sampled at the rise,
    // dec had 0.28 ns before the edge (1.94 ns decision at ss) and missed setup by 0.24 ns
    // at the slow corner, and the first valid decision was never read.
    always_ff @(negedge clk8 or posedge rst_s)
        if (rst_s)              det <= 1'b0;
        else if (valid && dec) det <= 1'b1;
endmodule
