// Self-checking testbench of adc10_logic on digit streams and codes from the converter's digit arithmetic.
`timescale 1ns/1ps

module adc10_logic_tb;

    localparam real PERIOD = 250.0;
    localparam int RESET_CYCLES = 4;    // rst_n low with clk running, as on the converter's bench
    localparam int MAX_STREAMS = 16384;
    localparam int MIN_STREAMS = 1000;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       dp = 1'b0;
    logic       dn = 1'b0;
    logic       trk, first, en1, en2, valid;
    logic [9:0] dout;

    adc10_logic dut (.*);

    int seed = 20261222;
    int failures = 0;
    int checked_frames = 0;
    int unknown_outputs = 0;
    logic [14:0] unknown_bits = '0;
    realtime last_rise = 0;

    // Only the first failures are printed, so a broken design doesn't flood the log.
    task automatic fail(string message);
        failures++;
        if (failures <= 40)
            $display("FAIL %s", message);
    endtask

    // VECTORS
    // Word 0 holds the number of streams; each stream is {code, dp[D1..D10], dn[D1..D10]}.
    string vector_file = "build/logic/logic_vectors.hex";
    logic [29:0] vectors[0:MAX_STREAMS];
    int stream_count = 0;
    int next_stream = 1;

    task automatic load_vectors();
        int handle;
        void'($value$plusargs("vectors=%s", vector_file));
        handle = $fopen(vector_file, "r");
        if (handle == 0) begin
            fail($sformatf("vector file %s can't be opened", vector_file));
            return;
        end
        $fclose(handle);

        $readmemh(vector_file, vectors);
        if ($isunknown(vectors[0]) || vectors[0] < MIN_STREAMS || vectors[0] > MAX_STREAMS) begin
            fail($sformatf("vector file %s gives no usable stream count", vector_file));
            return;
        end
        for (int index = 1; index <= vectors[0]; index++)
            if ($isunknown(vectors[index])) begin
                fail($sformatf("vector file %s holds %0d of %0d streams", vector_file, index - 1, vectors[0]));
                return;
            end
        if (vectors[0] < MAX_STREAMS && !$isunknown(vectors[vectors[0] + 1])) begin
            fail($sformatf("vector file %s holds more streams than its count", vector_file));
            return;
        end
        stream_count = vectors[0];
    endtask

    function automatic logic streams_left();
        return next_stream <= stream_count;
    endfunction

    // CLOCK
    always begin
        wait (clock_on);
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    always @(posedge clk)
        last_rise = $realtime;

    // The code may move only on the rising edge at which valid is raised.
    always @(dout)
        if (rst_n === 1'b1 && valid === 1'b1 && $realtime != last_rise)
            fail($sformatf("dout moved at %0t while valid was high", $time));

    // PHASE EXPECTATIONS
    // A half is 0 for the high half and 1 for the low half of a cycle.
    function automatic logic [3:0] phases(int cycle, int half);
        logic want_first = cycle == 1;
        logic want_en1 = cycle >= 2 && cycle <= 10;
        logic want_en2 = (cycle == 1 && half == 1) || (cycle >= 2 && cycle <= 9) || (cycle == 10 && half == 0);
        logic want_trk = (cycle == 11 && half == 1) || cycle >= 12 || cycle == 0 || (cycle == 1 && half == 0);
        return {want_trk, want_first, want_en1, want_en2};
    endfunction

    function automatic logic [14:0] unknown_now();
        logic [14:0] found;
        found = {$isunknown(trk), $isunknown(first), $isunknown(en1), $isunknown(en2),
                 $isunknown(valid), 10'd0};
        for (int bit_index = 0; bit_index < 10; bit_index++)
            found[bit_index] = $isunknown(dout[bit_index]);
        return found;
    endfunction

    task automatic check_outputs(int cycle, int half, logic want_valid, int want_code, string where);
        logic [3:0] seen = {trk, first, en1, en2};
        logic [3:0] want = phases(cycle, half);
        unknown_bits |= unknown_now();
        if (seen !== want)
            fail($sformatf("%s: trk first en1 en2 = %b, expected %b", where, seen, want));
        if ((trk && (en1 || en2)) !== 1'b0)
            fail($sformatf("%s: a conversion enable overlaps tracking", where));
        if (valid !== want_valid)
            fail($sformatf("%s: valid = %b, expected %b", where, valid, want_valid));
        if (dout !== want_code)
            fail($sformatf("%s: dout = %0d, expected %0d", where, dout, want_code));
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
    // Each session is a reset and a number of frames, every one of them valid. A session may be
    // cut by a reset in the middle of a conversion, so the next one checks that the logic
    // restarts from frame 1. Its first cycle starts at the next rising edge.
    task automatic run_session(int frames, int cut_cycle);
        int held = 0;
        int pending = -1;
        logic [29:0] stream;

        for (int frame = 1; frame <= frames; frame++) begin
            for (int cycle = 1; cycle <= 16; cycle++) begin
                int label = cycle % 16;
                string where;

                // rising edge that starts this cycle
                @(posedge clk);
                #1;
                if (label == 1) begin
                    if (streams_left() && !(frame == frames && cut_cycle > 0)) begin
                        stream = vectors[next_stream];
                        next_stream++;
                    end else
                        stream = {10'd0, 20'($urandom(seed))};
                end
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
                    if ({trk, first, en1, en2, valid} !== 5'b10000 || dout !== 10'd0)
                        fail($sformatf("reset in cycle %0d: trk first en1 en2 valid = %b, dout = %0d",
                             cycle, {trk, first, en1, en2, valid}, dout));
                    return;
                end
                check_outputs(label, 1, label == 12, held, {where, ", low half"});

                // comparators settle in the low half; random decisions outside the conversion
                if (label >= 1 && label <= 10)
                    {dp, dn} = {stream[20 - label], stream[10 - label]};
                else
                    {dp, dn} = 2'($urandom(seed));
                if (label == 10)
                    pending = stream[29:20];
            end
        end
    endtask

    // RESET RELEASE PHASES
    // rst_n falls and rises at an offset from a rising edge, with random decisions on dp and dn.
    // Every output bit that is unknown at any sample over the following 20 cycles counts once.
    task automatic release_at(realtime offset, int cycles_held);
        logic [14:0] found = '0;
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #1;
        found |= unknown_now();
        repeat (cycles_held) @(posedge clk);
        #(offset);
        rst_n = 1'b1;
        repeat (20 * 25) begin
            #(PERIOD / 25);
            {dp, dn} = 2'($urandom(seed));
            found |= unknown_now();
        end
        unknown_outputs += $countones(found);
        if (found != 0)
            $display("FAIL reset released %0.1f ns after a rising edge: unknown outputs %b", offset, found);
    endtask

    // RESET AND RUN
    initial begin
        static realtime offsets[10] = '{1.0, 20.0, 62.5, 110.0, 124.0, 126.0, 140.0, 187.5, 230.0, 249.0};
        logic [14:0] found;

        load_vectors();

        // reset applied with the clock stopped
        #1 rst_n = 1'b0;
        #1;
        found = unknown_now();
        unknown_outputs += $countones(found);
        if (found != 0)
            $display("FAIL reset without a clock: unknown outputs %b", found);
        #10 clock_on = 1'b1;

        #158;
        check_outputs(0, 0, 1'b0, 0, "in reset");
        hold_reset();
        if (stream_count > 0)
            run_session(8, 6);

        foreach (offsets[i])
            release_at(offsets[i], 1 + i % 3);

        rst_n = 1'b0;
        hold_reset();
        if (stream_count > 0)
            run_session(stream_count - next_stream + 1, 0);

        if (stream_count == 0 || next_stream <= stream_count || checked_frames < stream_count)
            fail($sformatf("%0d frames were checked against %0d streams", checked_frames, stream_count));
        unknown_outputs += $countones(unknown_bits);
        $display("frames_checked = %0d", checked_frames);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
