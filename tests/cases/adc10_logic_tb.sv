// Self-checking testbench of adc10_logic against the digit arithmetic of the converter.
`timescale 1ns/1ps

module adc10_logic_tb;

    localparam real PERIOD = 250.0;
    localparam real VREF = 0.8;
    localparam real LSB = 2.0 * VREF / 1024.0;
    localparam int RESET_CYCLES = 4;    // rst_n low with clk running, as on the converter's bench

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dp = 1'b0;
    logic       dn = 1'b0;
    logic       trk, first, en1, en2, valid;
    logic [9:0] dout;

    adc10_logic dut (.*);

    int seed = 20261222;
    int failures = 0;
    int checked_frames = 0;
    logic [14:0] unknown_bits = '0;

    // A stream holds the comparator decisions of one frame as {dp[1:10], dn[1:10]}, D1 first.
    logic [19:0] stream_queue[$];

    // REFERENCE ARITHMETIC
    function automatic int digit(real residue, real low, real high);
        if (residue > high)
            return 1;
        if (residue < low)
            return -1;
        return 0;
    endfunction

    function automatic int digit_of(logic [19:0] stream, int k);
        logic plus = stream[19 - k];
        logic minus = stream[9 - k];
        return plus && !minus ? 1 : minus && !plus ? -1 : 0;
    endfunction

    function automatic int code_of(logic [19:0] stream);
        int sum = 0;
        for (int k = 0; k < 10; k++)
            sum += digit_of(stream, k) * (1 << (9 - k));
        sum = (sum >= 0 ? sum / 2 : -((1 - sum) / 2)) + 512;
        return sum < 0 ? 0 : sum > 1023 ? 1023 : sum;
    endfunction

    function automatic logic [19:0] encode(int k, int value, logic [19:0] stream);
        stream[19 - k] = value == 1;
        stream[9 - k] = value == -1;
        return stream;
    endfunction

    task automatic add_input(real vin, real gain = 2.0, real offset_low = 0.0, real offset_high = 0.0);
        logic [19:0] stream = '0;
        real residue = vin;
        for (int k = 0; k < 10; k++) begin
            int found = digit(residue, -VREF / 4 + offset_low, VREF / 4 + offset_high);
            stream = encode(k, found, stream);
            residue = gain * residue - (gain - 1.0) * found * VREF;
        end
        stream_queue.push_back(stream);
    endtask

    // STREAMS
    initial begin
        static int carries[13] = '{1, 64, 128, 256, 384, 511, 512, 513, 640, 768, 896, 1022, 1023};
        logic [19:0] stream;

        // both sides of the major carries
        foreach (carries[i])
            for (int side = -1; side <= 1; side += 2) begin
                add_input((carries[i] - 512) * LSB + side * 0.01 * LSB);
                add_input((carries[i] - 512) * LSB + side * 0.26 * LSB);
            end

        // sweep past both ends of the range
        for (int step = -60; step <= 60; step++)
            add_input(step * 0.0171);

        // gain error and comparator offsets inside the redundancy
        for (int step = -8; step <= 8; step++) begin
            add_input(step * 0.1, 1.98, -0.15, 0.15);
            add_input(step * 0.1, 2.0, 0.18, -0.18);
            add_input(step * 0.1 + 0.003, 1.995, 0.09, -0.12);
        end

        // hand-made streams: both ends, carries from D10, invalid decisions
        stream_queue.push_back({10'h3ff, 10'h000});
        stream_queue.push_back({10'h000, 10'h3ff});
        stream_queue.push_back({10'h000, 10'h000});
        stream_queue.push_back({10'h3ff, 10'h3ff});
        stream_queue.push_back({10'h200, 10'h1ff});
        stream_queue.push_back({10'h1ff, 10'h200});
        stream_queue.push_back({10'h001, 10'h000});
        stream_queue.push_back({10'h000, 10'h001});
        stream_queue.push_back({10'h155, 10'h2aa});

        // random decisions, any pair
        repeat (120) begin
            stream = {$urandom(seed), $urandom(seed)};
            stream_queue.push_back(stream);
        end
    end

    // CLOCK
    // It runs from time 0 as on the bench, so the reset sees clock edges before its release.
    always begin
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    // PHASE EXPECTATIONS
    // A half is 0 for the high half and 1 for the low half of a cycle.
    function automatic logic [3:0] phases(int cycle, int half);
        logic want_first = cycle == 1;
        logic want_en1 = cycle >= 2 && cycle <= 10;
        logic want_en2 = (cycle == 1 && half == 1) || (cycle >= 2 && cycle <= 9) || (cycle == 10 && half == 0);
        logic want_trk = (cycle == 11 && half == 1) || cycle >= 12 || cycle == 0 || (cycle == 1 && half == 0);
        return {want_trk, want_first, want_en1, want_en2};
    endfunction

    task automatic check_outputs(int cycle, int half, logic want_valid, int want_code, string where);
        logic [3:0] seen = {trk, first, en1, en2};
        logic [3:0] want = phases(cycle, half);
        unknown_bits |= {$isunknown(trk), $isunknown(first), $isunknown(en1), $isunknown(en2),
                         $isunknown(valid), {10{1'b0}}};
        for (int bit_index = 0; bit_index < 10; bit_index++)
            unknown_bits[bit_index] |= $isunknown(dout[bit_index]);
        if (seen !== want) begin
            failures++;
            $display("FAIL %s: trk first en1 en2 = %b, expected %b", where, seen, want);
        end
        if ((trk && (en1 || en2)) !== 1'b0) begin
            failures++;
            $display("FAIL %s: a conversion enable overlaps tracking", where);
        end
        if (valid !== want_valid) begin
            failures++;
            $display("FAIL %s: valid = %b, expected %b", where, valid, want_valid);
        end
        if (dout !== want_code) begin
            failures++;
            $display("FAIL %s: dout = %0d, expected %0d", where, dout, want_code);
        end
    endtask

    // RESET HOLD
    // rst_n is already low. The outputs must keep their reset values over every edge, and rst_n
    // rises in the low half before the edge that starts cycle 1.
    task automatic hold_reset();
        for (int cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            check_outputs(0, 0, 1'b0, 0, $sformatf("reset at %0t, high half", $time));
            @(negedge clk);
            #5;
            check_outputs(0, 1, 1'b0, 0, $sformatf("reset at %0t, low half", $time));
        end
        #50;
        rst_n = 1'b1;
    endtask

    // SESSIONS
    // Each session is a reset and a number of frames, every one of them valid. The first is cut
    // by a reset in the middle of a conversion, so the second checks that the logic restarts
    // from frame 1.
    task automatic run_session(int frames, int cut_cycle);
        int held = 0;
        int pending = -1;
        logic [19:0] stream;

        for (int frame = 1; frame <= frames; frame++) begin
            logic from_queue = !(frame == frames && cut_cycle > 0) && stream_queue.size() > 0;
            for (int cycle = 1; cycle <= 16; cycle++) begin
                int label = cycle % 16;
                string where;

                // rising edge that starts this cycle
                @(posedge clk);
                #1;
                if (label == 1)
                    stream = from_queue ? stream_queue.pop_front() : 20'($urandom(seed));
                if (label == 12 && pending >= 0) begin
                    held = pending;
                    pending = -1;
                end
                where = $sformatf("session at %0t, frame %0d, cycle %0d", $time, frame, label);
                check_outputs(label, 0, label == 12, held, {where, ", high half"});
                if (label == 12)
                    checked_frames++;

                // falling edge in this cycle
                @(negedge clk);
                #5;
                if (frame == frames && cycle == cut_cycle) begin
                    rst_n = 1'b0;
                    #1;
                    if ({trk, first, en1, en2, valid} !== 5'b10000 || dout !== 10'd0) begin
                        failures++;
                        $display("FAIL reset in cycle %0d: trk first en1 en2 valid = %b, dout = %0d",
                                 cycle, {trk, first, en1, en2, valid}, dout);
                    end
                    return;
                end
                check_outputs(label, 1, label == 12, held, {where, ", low half"});

                // comparators settle in the low half; garbage outside the conversion
                if (label >= 1 && label <= 10)
                    {dp, dn} = {stream[20 - label], stream[10 - label]};
                else
                    {dp, dn} = 2'($urandom(seed));
                if (label == 10)
                    pending = code_of(stream);
            end
        end
    endtask

    // RESET AND RUN
    initial begin
        #1 rst_n = 1'b0;
        #169;
        check_outputs(0, 0, 1'b0, 0, "in reset");
        hold_reset();
        run_session(8, 6);

        hold_reset();
        run_session(stream_queue.size(), 0);

        if (checked_frames < 300) begin
            failures++;
            $display("FAIL only %0d frames were checked", checked_frames);
        end
        $display("frames_checked = %0d", checked_frames);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
