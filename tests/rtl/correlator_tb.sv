// Correlator testbench

`timescale 1ns / 1ps

module correlator_tb;

    localparam real BIT_NS = 4000.0;
    localparam real NOMINAL_NS = 500.0;
    localparam int  IDLE_BITS = 20;
    localparam int  TAIL_BITS = 3;
    localparam int  LENGTH_MAX = 160;
    localparam logic [15:0] CHAIN_PATTERN = 16'b1111_0111_1000_0100;

    // A run longer than four bits at a clock in error slips by design, so every stream at a
    // clock error holds runs of at most four equal bits. Idle zeros are exempt, because the
    // register holds zeros whatever their count. At the nominal clock runs go up to eight.
    localparam int LONGEST_IN_ERROR = 4;
    localparam int LONGEST_NOMINAL = 8;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        corr_en = 1'b0;
    logic        test_en = 1'b0;
    logic        dout = 1'b0;
    logic [15:0] pat = 16'h0000;
    logic [1:0]  err = 2'd0;
    wire         wake;
    wire         clk_mon;

    correlator dut (
        .clk(clk), .en(en), .corr_en(corr_en), .test_en(test_en), .dout(dout),
        .pat(pat), .err(err), .wake(wake), .clk_mon(clk_mon)
    );

    real half_ns = NOMINAL_NS / 2.0;

    always #(half_ns) clk = ~clk;

    int    seed = 1;
    int    failures = 0;
    int    unknown = 0;
    int    cases = 0;
    int    wakes = 0;
    string case_name = "reset";

    // Transmitted bits of one case, idle zeros first
    bit    stream [0:LENGTH_MAX-1];
    int    length;
    int    run_value;
    int    run_length;

    real   start_ns;
    real   rise_ns;
    bit    watching = 1'b0;
    bit    fell;
    bit    unknown_seen;
    bit    monitor_seen;

    // Draw a random integer below a bound
    function automatic int draw(input int bound);
        draw = $unsigned($random(seed)) % bound;
    endfunction

    function automatic int ones(input logic [15:0] word);
        ones = 0;
        for (int i = 0; i < 16; i++) ones += word[i];
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s: %s", case_name, text);
    endtask

    // Watch the outputs
    always @(wake)
        if (watching) begin
            if (wake === 1'b1 && rise_ns < 0) rise_ns = $realtime;
            if (wake === 1'b0 && rise_ns >= 0) fell = 1'b1;
        end

    always @(negedge clk) begin
        if ((^{wake, clk_mon}) === 1'bx) begin
            unknown++;
            if (!unknown_seen)
                $display("UNKNOWN %s: wake %b, clk_mon %b at %0.3f us", case_name, wake, clk_mon,
                         $realtime / 1000.0);
            unknown_seen = 1'b1;
        end
        if (test_en !== 1'b1 && clk_mon !== 1'b0 && !monitor_seen) begin
            monitor_seen = 1'b1;
            fail($sformatf("clk_mon %b with test_en %b at %0.3f us", clk_mon, test_en,
                           $realtime / 1000.0));
        end
    end

    // Build the transmitted stream
    task automatic append(input bit value);
        stream[length] = value;
        length++;
        if (value == run_value) run_length++;
        else begin
            run_value = value;
            run_length = 1;
        end
    endtask

    // Add random bits whose runs, joined to the stream's last run, stay within longest
    task automatic traffic(input int count, input int longest);
        bit value;
        for (int i = 0; i < count; i++) begin
            value = draw(2);
            if (value == run_value && run_length >= longest) value = !value;
            append(value);
        end
    endtask

    function automatic bit limited(input logic [15:0] word, input int longest);
        int run = 1;
        limited = 1'b1;
        for (int i = 14; i >= 0; i--) begin
            run = (word[i] == word[i + 1]) ? run + 1 : 1;
            if (run > longest) limited = 1'b0;
        end
    endfunction

    // Draw a pattern with more set bits than any error setting, so idle zeros never match
    function automatic logic [15:0] pattern(input int longest);
        logic [15:0] word;
        do word = $random(seed); while (!limited(word, longest) || ones(word) <= 3);
        pattern = word;
    endfunction

    // Start a stream with its idle zeros
    task automatic idle(input int count);
        length = 0;
        run_value = 0;
        run_length = 0;
        for (int i = 0; i < count; i++) append(1'b0);
    endtask

    // Place a word between random bits, with every run within longest
    task automatic build(input int idle_bits, input logic [15:0] word, input int leading,
                         input int after, input int longest);
        bit prefix [0:LENGTH_MAX-1];
        int value = word[15];
        int run = 0;
        bit drawn;
        for (int i = 15; i >= 0 && word[i] == word[15]; i--) run++;

        // The prefix is drawn from its end backwards, so it joins the word's leading run.
        for (int i = leading - 1; i >= 0; i--) begin
            drawn = draw(2);
            if (drawn == value && run >= longest) drawn = !drawn;
            if (drawn == value) run++;
            else begin
                value = drawn;
                run = 1;
            end
            prefix[i] = drawn;
        end

        idle(idle_bits);
        for (int i = 0; i < leading; i++) append(prefix[i]);
        for (int i = 15; i >= 0; i--) append(word[i]);
        traffic(after, longest);
    endtask

    // Reference: the first bit up to the last whose last 16 transmitted bits are within the limit
    function automatic int reference_bit(input logic [15:0] word, input int limit, input int last);
        logic [15:0] window = 16'h0000;
        reference_bit = -1;
        for (int i = 0; i <= last; i++) begin
            window = {window[14:0], stream[i]};
            if (reference_bit < 0 && i >= 15 && ones(window ^ word) <= limit) reference_bit = i;
        end
    endfunction

    // Start of a bit on dout, where its carrier edge lands
    function automatic real bit_start(input int index, input real on_ns, input real stretch_ns);
        bit_start = start_ns + index * BIT_NS + on_ns;
        if (index > 0 && stream[index] == 1'b0 && stream[index - 1] == 1'b1)
            bit_start += stretch_ns;
    endfunction

    // Drop en or corr_en between clock edges and check that wake falls before the next edge
    task automatic drop(input bit which);
        @(negedge clk);
        #1;
        if (which) en = 1'b0;
        else corr_en = 1'b0;
        #5;
        if (wake !== 1'b0)
            fail($sformatf("wake %b 5 ns after %s fell", wake, which ? "en" : "corr_en"));
    endtask

    // Send the stream and judge wake against the reference, then drop one enable
    // The last TAIL_BITS bits of a stream are sent to let wake's latency play out, and are not
    // judged, because dout holds its last level after them and the correlator samples it.
    task automatic send(input string name, input logic [15:0] word, input int limit,
                        input real error, input real stretch_ns, input real on_ns,
                        input bit which);
        int  expected;
        int  last;
        real period_ns;
        real tail_ns;
        real earliest;
        real latest;
        real moment;

        case_name = name;
        cases++;
        en = 1'b0;
        corr_en = 1'b0;
        test_en = 1'b0;
        dout = 1'b0;
        pat = word;
        err = limit;
        period_ns = NOMINAL_NS / (1.0 + error);
        half_ns = period_ns / 2.0;
        #(4 * NOMINAL_NS + draw(1000) * period_ns / 1000.0);

        start_ns = $realtime;
        rise_ns = -1.0;
        fell = 1'b0;
        unknown_seen = 1'b0;
        monitor_seen = 1'b0;
        watching = 1'b1;
        en = 1'b1;
        corr_en = 1'b1;

        for (int i = 1; i < length; i++)
            if (stream[i] != stream[i - 1]) begin
                moment = start_ns + i * BIT_NS + on_ns + (stream[i] ? 0.0 : stretch_ns);
                #(moment - $realtime) dout = stream[i];
            end
        #(start_ns + length * BIT_NS + on_ns - $realtime);
        watching = 1'b0;

        last = length - 1 - TAIL_BITS;
        expected = reference_bit(word, limit, last);
        tail_ns = bit_start(last + 1, on_ns, stretch_ns) + 2 * period_ns;
        if (expected < 0) begin
            if (rise_ns >= 0 && rise_ns < tail_ns)
                fail($sformatf("wake rose at %0.3f us with no match", (rise_ns - start_ns) / 1000.0));
        end else begin
            wakes++;
            // The bit cannot be sampled before it has passed the two synchroniser flops.
            earliest = bit_start(expected, on_ns, stretch_ns) + 2 * period_ns;
            latest = start_ns + (expected + 3) * BIT_NS;
            if (rise_ns < 0)
                fail($sformatf("wake never rose, match at bit %0d", expected));
            else if (rise_ns < earliest || rise_ns > latest)
                fail($sformatf("wake rose at %0.3f us, match at bit %0d wants %0.3f to %0.3f us",
                               (rise_ns - start_ns) / 1000.0, expected,
                               (earliest - start_ns) / 1000.0, (latest - start_ns) / 1000.0));
            else if (fell || wake !== 1'b1)
                fail("wake fell before the reset");
        end

        dout = 1'b0;
        drop(which);
    endtask

    // Carrier-on delay of a case, up to the chain's 2 us budget
    function automatic real latency();
        latency = 150.0 + draw(1850);
    endfunction

    // Sampling cases at one clock error and stretch
    task automatic sampling(input real error, input real stretch_ns);
        int          longest;
        int          flipped;
        int          tries;
        int          position;
        logic [15:0] word;
        logic [15:0] sent;
        string       setting;

        longest = (error == 0.0) ? LONGEST_NOMINAL : LONGEST_IN_ERROR;
        setting = $sformatf("error %0.1f %%, stretch %0.1f us", error * 100.0, stretch_ns / 1000.0);
        $display("sampling at %s", setting);

        // Send the chain's pattern after two idle bits
        build(2, CHAIN_PATTERN, 0, 1 + TAIL_BITS, longest);
        send({"chain pattern, ", setting}, CHAIN_PATTERN, 0, error, stretch_ns, latency(), cases % 2);

        // Place a pattern at every offset inside random traffic
        for (int offset = 0; offset < 20; offset++) begin
            word = pattern(longest);
            build(IDLE_BITS, word, offset, 4 + TAIL_BITS, longest);
            send($sformatf("offset %0d, %s", offset, setting), word, draw(4), error, stretch_ns,
                 latency(), cases % 2);
        end

        // Flip one to four bits at every error setting
        for (int count = 1; count <= 4; count++)
            for (int limit = 0; limit < 4; limit++) begin
                word = pattern(longest);
                tries = 0;
                do begin
                    sent = word;
                    flipped = 0;
                    while (flipped < count) begin
                        position = draw(16);
                        if (sent[position] == word[position]) begin
                            sent[position] = !sent[position];
                            flipped++;
                        end
                    end
                    tries++;
                end while (!limited(sent, longest) && tries < 1000);
                if (!limited(sent, longest))
                    fail($sformatf("no run-limited word with %0d flips", count));
                build(IDLE_BITS, sent, draw(12), 4 + TAIL_BITS, longest);
                send($sformatf("%0d flipped, err %0d, %s", count, limit, setting), word, limit,
                     error, stretch_ns, latency(), cases % 2);
            end

        // Send runs of four of both levels, the longest that the offsets must hold
        for (int index = 0; index < 4; index++) begin
            word = index % 2 ? 16'b0000_1111_0000_1111 : 16'b1111_0000_1111_0000;
            build(IDLE_BITS, word, 8 + draw(8), 4 + TAIL_BITS, longest);
            send($sformatf("runs of four %0d, %s", index, setting), word, 0, error, stretch_ns,
                 latency(), cases % 2);
        end

        // Send random streams
        for (int index = 0; index < 4; index++) begin
            word = pattern(longest);
            idle(IDLE_BITS);
            traffic(48, longest);
            send($sformatf("random stream %0d, %s", index, setting), word, draw(4), error,
                 stretch_ns, latency(), cases % 2);
        end
    endtask

    // Check the count of 16 samples since reset at the nominal clock
    // Each idle bit gives one sample there, so a pattern of few ones placed after 11 and after 12
    // idle bits ends on the 15th and on the 16th sample, and only the second may wake.
    task automatic count_test();
        $display("sample count");
        for (int idle_bits = 10; idle_bits <= 13; idle_bits++) begin
            idle(idle_bits);
            append(1'b1);
            append(1'b0);
            append(1'b1);
            append(1'b1);
            for (int i = 0; i < 4 + TAIL_BITS; i++) append(1'b0);
            send($sformatf("sample count, %0d idle bits", idle_bits), 16'b0000_0000_0000_1011, 0,
                 0.0, 800.0, latency(), idle_bits % 2);
        end
    endtask

    // Put unknown levels on dout and the pattern pins and check that the outputs stay low
    task automatic hold_unknown(input int clocks, input string name);
        case_name = name;
        repeat (clocks) begin
            @(posedge clk);
            case (draw(4))
                0: dout = 1'b0;
                1: dout = 1'b1;
                2: dout = 1'bx;
                3: dout = 1'bz;
            endcase
            pat = $random(seed) ^ 16'bxxzx_0zx1_x0xz_zz1x;
            err = draw(2) ? 2'bxz : 2'bzx;
            #1;
            if (wake !== 1'b0 || clk_mon !== 1'b0)
                fail($sformatf("wake %b, clk_mon %b", wake, clk_mon));
        end
    endtask

    // Check clk_mon over 10 periods of test mode, one clock at a time
    task automatic monitor_test();
        int  rises = 0;
        real first_ns = 0.0;
        real last_ns = 0.0;
        real high_ns = 0.0;
        bit  previous = 1'b0;

        case_name = "clk_mon";
        half_ns = NOMINAL_NS / 2.0;
        dout = 1'b0;
        pat = CHAIN_PATTERN;
        err = 2'd0;
        #(4 * NOMINAL_NS);
        en = 1'b1;
        corr_en = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        if (clk_mon !== 1'b0) fail($sformatf("clk_mon %b with test_en low", clk_mon));

        test_en = 1'b1;
        repeat (160) begin
            @(posedge clk);
            #1;
            if (clk_mon === 1'b1 && previous === 1'b0) begin
                if (rises == 0) first_ns = $realtime;
                last_ns = $realtime;
                rises++;
            end
            if (clk_mon === 1'b1) high_ns += NOMINAL_NS;
            previous = clk_mon;
        end
        if (rises < 9 || (last_ns - first_ns) / (rises - 1) != 16 * NOMINAL_NS)
            fail($sformatf("%0d rises of clk_mon, %0.1f ns apart", rises,
                           (last_ns - first_ns) / (rises > 1 ? rises - 1 : 1)));
        if (high_ns != 80 * NOMINAL_NS)
            fail($sformatf("clk_mon high for %0.1f us of 80 us", high_ns / 1000.0));

        @(negedge clk);
        while (clk_mon !== 1'b1) @(negedge clk);
        #1;
        test_en = 1'b0;
        #1;
        if (clk_mon !== 1'b0) fail("clk_mon high after test_en fell");
        repeat (40) @(negedge clk);
        if (clk_mon !== 1'b0) fail("clk_mon high with test_en low");

        test_en = 1'b1;
        repeat (12) @(posedge clk);
        drop(1'b0);
        if (clk_mon !== 1'b0) fail("clk_mon high after corr_en fell");
        test_en = 1'b0;
        en = 1'b0;
    endtask

    // Reset test
    task automatic reset_test();
        $display("reset test");
        unknown_seen = 1'b0;
        monitor_seen = 1'b0;
        hold_unknown(40, "reset, en and corr_en low");
        en = 1'b1;
        hold_unknown(40, "reset, corr_en low");
        en = 1'b0;
        corr_en = 1'b1;
        test_en = 1'b1;
        hold_unknown(40, "reset, en low, test_en high");
        test_en = 1'b0;
        corr_en = 1'b0;

        // Wake falls at once with either enable, and the outputs stay low after it
        for (int which = 0; which < 2; which++) begin
            build(2, CHAIN_PATTERN, 0, 1 + TAIL_BITS, LONGEST_NOMINAL);
            send($sformatf("reset, chain pattern, then %s low", which ? "en" : "corr_en"),
                 CHAIN_PATTERN, 0, 0.0, 800.0, 300.0, which);
            hold_unknown(40, $sformatf("reset after wake, %s low", which ? "en" : "corr_en"));
            en = 1'b0;
            corr_en = 1'b0;
        end

        monitor_test();
    endtask

    // Stop a bench that hangs
    initial begin
        #(2.0e9);
        $display("FAIL time-out at %0.3f ms in %s", $realtime / 1.0e6, case_name);
        $display("failures = %0d", failures + 1);
        $display("unknown = %0d", unknown);
        $finish;
    end

    // Run the reset test and the sampling cases at the specification's corners of clock error
    // and stretch, or the sampling cases alone at one setting given by +error_ppm and +stretch_ns,
    // from the fixed seed or from +seed
    initial begin
        int error_ppm;
        int stretch_ns;
        en = 1'b0;
        corr_en = 1'b0;
        test_en = 1'b0;
        dout = 1'bx;
        pat = 16'bx;
        err = 2'bx;

        if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);
        if ($value$plusargs("error_ppm=%d", error_ppm) && $value$plusargs("stretch_ns=%d", stretch_ns))
            sampling(error_ppm * 1e-6, stretch_ns);
        else begin
            reset_test();
            count_test();
            for (int i = -1; i <= 1; i++)
                for (int j = 1; j <= 3; j++)
                    sampling(0.075 * i, 400.0 * j);
        end

        $display("%0d cases, %0d of them with a match", cases, wakes);
        $display("failures = %0d", failures);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
