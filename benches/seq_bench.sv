// seq self-checking bench
`timescale 1ns/1ps

module seq_bench;

    localparam real SLOT_NS = 8.0 / 1.8;
    localparam real HALF_NS = SLOT_NS / 2.0;
    localparam real GATE_NS = 0.2;
    localparam real CARRIER_V = 316e-6;
    localparam real IF_HZ = 5e6;
    localparam real DETECT_BY_NS = 400.0;
    localparam int SLOT_ARST = 8;
    localparam int SLOT_FRST = 12;
    localparam int SLOT_CEN = 24;
    localparam int SLOT_VALID = 26;
    localparam int MAX_SLOTS = 200;

    logic en = 1'b0;
    logic clk8 = 1'b0;
    logic frst, arst, cen, valid, det;
    logic dec, dout;
    logic dec_stuck_high = 1'b0;
    real rf_amp_v = 0.0, rf_if_hz = IF_HZ, rf_phase_rad = 0.0, vos_v = 0.0;
    real vdiff_v;

    int failures = 0;
    int slot = -1;
    int decision [0:MAX_SLOTS-1];
    real en_rise_ns = 0.0;
    real det_rise_ns = -1.0;
    string scenario = "power-up";

    assign dec = dec_stuck_high ? 1'b1 : dout;

    seq dut (.clk8, .en, .dec, .frst, .arst, .cen, .valid, .det);

    wurx_model model (.clk8, .en, .frst, .arst, .cen, .rf_amp_v, .rf_if_hz, .rf_phase_rad, .vos_v,
                      .dout, .vdiff_v);

    // clkgen: clk8 starts with en, high in the first half slot, parked low with en low
    initial forever begin
        @(posedge en);
        #(GATE_NS);
        while (en) begin
            clk8 = 1'b1;
            #(HALF_NS);
            clk8 = 1'b0;
            #(HALF_NS);
        end
    end

    always @(negedge en) clk8 = 1'b0;

    // slot count and the decision that each slot leaves on dec
    always @(posedge en) begin
        slot = -1;
        en_rise_ns = $realtime;
        det_rise_ns = -1.0;
        for (int k = 0; k < MAX_SLOTS; k++) decision[k] = 0;
    end

    always @(posedge clk8) slot = slot + 1;

    always @(negedge clk8) begin
        #0.5;
        if (en && slot >= 0 && slot < MAX_SLOTS) decision[slot] = dec;
    end

    always @(posedge det) det_rise_ns = $realtime;

    function automatic void fail(input string signal, input logic got, input logic expected);
        failures++;
        $display("FAIL %0.3f ns, %s, slot %0d: %s = %b, expected %b",
                 $realtime, scenario, slot, signal, got, expected);
    endfunction

    function automatic void expect_bit(input string signal, input logic got, input logic expected);
        if (got !== expected) fail(signal, got, expected);
    endfunction

    // A decision made in slot k is read by det at clk8's fall in slot k + 1. The first decision
    // after cen (slot 24) is not counted; valid announces the second (slot 25) and the rest.
    function automatic logic det_expected(input int in_slot, input bit second_half);
        int last = second_half ? in_slot - 1 : in_slot - 2;
        for (int k = SLOT_VALID - 1; k <= last && k < MAX_SLOTS; k++)
            if (decision[k]) return 1'b1;
        return 1'b0;
    endfunction

    function automatic void check_reset_values();
        expect_bit("frst", frst, 1'b1);
        expect_bit("arst", arst, 1'b1);
        expect_bit("cen", cen, 1'b0);
        expect_bit("valid", valid, 1'b0);
        expect_bit("det", det, 1'b0);
    endfunction

    function automatic void check_slot(input bit second_half);
        expect_bit("arst", arst, slot < SLOT_ARST);
        expect_bit("frst", frst, slot < SLOT_FRST);
        expect_bit("cen", cen, slot >= SLOT_CEN);
        expect_bit("valid", valid, slot >= SLOT_VALID);
        expect_bit("det", det, det_expected(slot, second_half));
    endfunction

    // outputs 1 ns after each clk8 edge
    always @(posedge clk8) begin
        #1.0;
        if (en) check_slot(1'b0);
    end

    always @(negedge clk8) begin
        #1.0;
        if (en) check_slot(1'b1);
    end

    // en low: reset values at once and while it stays low
    task automatic hold_en_low(input real length_ns);
        real stop_ns = $realtime + length_ns;
        en = 1'b0;
        #0.5;
        while ($realtime < stop_ns) begin
            check_reset_values();
            #(HALF_NS);
        end
    endtask

    task automatic run_slots(input int count);
        en = 1'b1;
        #(GATE_NS + count * SLOT_NS + HALF_NS / 2.0);
    endtask

    function automatic int slots_fired();
        int fired = 0;
        for (int k = SLOT_CEN; k < MAX_SLOTS; k++) fired += decision[k];
        return fired;
    endfunction

    initial begin
        $display("seq_bench: seq around the model, slot %0.4f ns", SLOT_NS);

        // reset values from power-up with en low
        scenario = "power-up, en low";
        #1.0;
        hold_en_low(20.0);
        $display("reset values checked with en low, failures so far %0d", failures);

        // whole sequence with no carrier
        scenario = "no carrier";
        run_slots(45);
        if (slots_fired() != 0) begin
            failures++;
            $display("FAIL %s: the model fired in %0d slots with no carrier", scenario, slots_fired());
        end
        if (det !== 1'b0) fail("det at the end", det, 1'b0);
        $display("no carrier: 45 slots checked, failures so far %0d", failures);
        hold_en_low(10 * SLOT_NS);

        // en dropped between frst and cen, then raised again
        scenario = "en dropped at slot 15";
        run_slots(15);
        scenario = "en low after slot 15";
        hold_en_low(10 * SLOT_NS);
        scenario = "restart after en dropped";
        run_slots(35);
        $display("en dropped at slot 15 and raised again: failures so far %0d", failures);
        hold_en_low(10 * SLOT_NS);

        // a -60 dBm carrier from en
        scenario = "carrier at -60 dBm";
        rf_amp_v = CARRIER_V;
        run_slots(95);
        if (det_rise_ns < 0.0) begin
            failures++;
            $display("FAIL %s: det never set", scenario);
        end else begin
            $display("carrier: det rose %0.2f ns after en, %0d valid decisions fired",
                     det_rise_ns - en_rise_ns, slots_fired());
            if (det_rise_ns - en_rise_ns > DETECT_BY_NS) begin
                failures++;
                $display("FAIL %s: det rose %0.2f ns after en, later than %0.0f ns",
                         scenario, det_rise_ns - en_rise_ns, DETECT_BY_NS);
            end
        end
        if (det !== 1'b1) fail("det held to the end", det, 1'b1);

        // en dropped with det set clears it; the carrier then detects again
        scenario = "en low after detection";
        hold_en_low(10 * SLOT_NS);
        scenario = "carrier after restart";
        run_slots(95);
        if (det !== 1'b1) fail("det after restart", det, 1'b1);
        $display("carrier after restart: det rose %0.2f ns after en", det_rise_ns - en_rise_ns);
        scenario = "en low after the second detection";
        hold_en_low(10 * SLOT_NS);
        rf_amp_v = 0.0;

        // the comparator's latch high from start-up: det waits for valid
        scenario = "dec high from en";
        dec_stuck_high = 1'b1;
        run_slots(30);
        if (det_rise_ns < 0.0) begin
            failures++;
            $display("FAIL %s: det never set", scenario);
        end else if (det_rise_ns - en_rise_ns < GATE_NS + (SLOT_VALID + 0.5) * SLOT_NS - 0.1) begin
            failures++;
            $display("FAIL %s: det rose %0.2f ns after en, before valid's first decision",
                     scenario, det_rise_ns - en_rise_ns);
        end
        dec_stuck_high = 1'b0;
        hold_en_low(5 * SLOT_NS);
        $display("dec high from en: det rose %0.2f ns after en", det_rise_ns - en_rise_ns);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
