// seq reset test
`timescale 1ns/1ps

module seq_reset;

    localparam real SLOT_NS = 8.0 / 1.8;
    localparam real HALF_NS = SLOT_NS / 2.0;
    localparam real SAMPLE_NS = SLOT_NS / 8.0;
    localparam int OUTPUTS = 5;

    logic en = 1'bx;
    logic clk8 = 1'bz;
    logic dec = 1'bz;
    logic [OUTPUTS-1:0] rtl_out, cell_out;
    logic [15:0] lfsr = 16'hACE1;
    bit checking = 1'b0;
    bit clock_on = 1'b0;
    bit [OUTPUTS-1:0] rtl_seen, cell_seen;
    int unknown_outputs = 0;
    string names [OUTPUTS] = '{"det", "valid", "cen", "arst", "frst"};

    // the RTL built with SYNTHESIS and the Yosys netlist on the kit's cell models
    seq rtl (.clk8, .en, .dec, .frst(rtl_out[4]), .arst(rtl_out[3]), .cen(rtl_out[2]),
             .valid(rtl_out[1]), .det(rtl_out[0]));

    seq_netlist cells (.clk8, .en, .dec, .frst(cell_out[4]), .arst(cell_out[3]),
                       .cen(cell_out[2]), .valid(cell_out[1]), .det(cell_out[0]));

    // slot clock, once the test drives it
    initial forever begin
        wait (clock_on);
        while (clock_on) begin
            clk8 = 1'b1;
            #(HALF_NS);
            clk8 = 1'b0;
            #(HALF_NS);
        end
    end

    // the comparator's decision, known once cen has run it for a slot
    always @(negedge clk8) begin
        if (rtl_out[2] === 1'b1) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            dec = lfsr[0];
        end
    end

    task automatic note(input string build, input int index, inout bit [OUTPUTS-1:0] seen,
                        input logic value);
        if ($isunknown(value) && !seen[index]) begin
            seen[index] = 1'b1;
            unknown_outputs++;
            $display("FAIL %0.3f ns: %s output %s is %b after reset", $realtime, build, names[index], value);
        end
    endtask

    // every output of both builds, a few times a slot, from the first reset on
    initial forever begin
        #(SAMPLE_NS);
        if (checking)
            for (int i = 0; i < OUTPUTS; i++) begin
                note("rtl", i, rtl_seen, rtl_out[i]);
                note("netlist", i, cell_seen, cell_out[i]);
            end
    end

    initial begin
        $display("seq_reset: RTL with SYNTHESIS and the Yosys netlist, inputs unknown at first");

        // en, clk8 and dec unknown or floating
        #(3 * SLOT_NS);
        $display("%0.3f ns: en, clk8 and dec not driven yet; rtl %b, netlist %b", $realtime, rtl_out, cell_out);

        // en low resets with clk8 and dec still floating
        en = 1'b0;
        #0.5;
        checking = 1'b1;
        #(3 * SLOT_NS);
        clk8 = 1'bx;
        #(3 * SLOT_NS);
        clk8 = 1'b0;
        #(2 * SLOT_NS);
        $display("%0.3f ns: reset with en low; rtl %b, netlist %b", $realtime, rtl_out, cell_out);

        // en high: the sequence runs with dec floating until cen
        en = 1'b1;
        #0.2;
        clock_on = 1'b1;
        #(40 * SLOT_NS);
        $display("%0.3f ns: 40 slots from en; rtl %b, netlist %b", $realtime, rtl_out, cell_out);

        // en dropped mid-slot with clk8 and dec unknown, then the sequence again
        en = 1'b0;
        clock_on = 1'b0;
        #(SAMPLE_NS);
        clk8 = 1'bx;
        dec = 1'bx;
        #(4 * SLOT_NS);
        clk8 = 1'b0;
        dec = 1'bz;
        #(SLOT_NS);
        en = 1'b1;
        #0.2;
        clock_on = 1'b1;
        #(40 * SLOT_NS);
        $display("%0.3f ns: 40 slots from the second en; rtl %b, netlist %b", $realtime, rtl_out, cell_out);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
