// pohdem_ctrl testbench

`timescale 1ns / 1ps

module pohdem_ctrl_tb;

    localparam real BIT_NS = 1.0e9 / 120.0e3;
    localparam real CLK_NS = 62.5;

    // Data edge to recovered bit centre, less half a bit: synchroniser, filter and one clock
    localparam real LATENCY_NS = 1000.0;

    // Holders that caught noise shift DATA's edges by a quarter bit (4.2 and 12.5 us intervals)
    localparam real STALE_SHIFT_NS = BIT_NS / 4.0;

    localparam int MAX_BITS = 1024;
    localparam int MAX_EVENTS = 256;
    localparam int MAX_MESSAGES = 12;

    logic clk = 1'b0;
    // acq starts low with no edge, as a bridge from ngspice gives it
    logic acq = 1'b0;
    logic data = 1'b0;
    logic chatter = 1'b0;
    logic mode = 1'b0;
    wire arm;
    wire sync;
    wire sdata;
    wire dclk;

    real clk_half_ns = CLK_NS / 2.0;

    pohdem_ctrl dut (
        .clk(clk), .acq(acq), .data(data ^ chatter), .mode(mode),
        .arm(arm), .sync(sync), .sdata(sdata), .dclk(dclk)
    );

    always #(clk_half_ns) clk = ~clk;

    // Results
    int failures = 0;
    int case_failures = 0;
    int messages = 0;
    string case_name = "start";

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            if (messages < MAX_MESSAGES)
                $display("  %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
            messages++;
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        messages = 0;
        $display("case %s", name);
    endtask

    task automatic end_case;
        if (case_failures == 0) $display("%s: pass", case_name);
        else $display("%s: FAIL, %0d failed checks", case_name, case_failures);
    endtask

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // Seeded uniform draw in -1 to 1
    integer seed = 1;

    function automatic real uniform();
        integer r;
        r = $random(seed) % 10001;
        return r / 10000.0;
    endfunction

    // Check for unknown outputs at every change and every 50 ns
    bit watch_unknown = 1'b0;

    always @(arm or sync or sdata or dclk)
        if (watch_unknown) check(^{arm, sync, sdata, dclk} !== 1'bx, "unknown output");

    always #50 if (watch_unknown) check(^{arm, sync, sdata, dclk} !== 1'bx, "unknown output");

    // Record arm and sync
    real arm_rise_ns [MAX_EVENTS];
    real arm_fall_ns [MAX_EVENTS];
    real sync_rise_ns [MAX_EVENTS];
    real sync_fall_ns [MAX_EVENTS];
    int arm_rises = 0;
    int arm_falls = 0;
    int sync_rises = 0;
    int sync_falls = 0;

    always @(posedge arm) begin
        if (arm_rises < MAX_EVENTS) arm_rise_ns[arm_rises] = $realtime;
        arm_rises++;
    end

    always @(negedge arm) begin
        if (arm_falls < MAX_EVENTS) arm_fall_ns[arm_falls] = $realtime;
        arm_falls++;
    end

    always @(posedge sync) begin
        if (sync_rises < MAX_EVENTS) sync_rise_ns[sync_rises] = $realtime;
        sync_rises++;
    end

    always @(negedge sync) begin
        if (sync_falls < MAX_EVENTS) sync_fall_ns[sync_falls] = $realtime;
        sync_falls++;
    end

    task automatic clear_events;
        arm_rises = 0;
        arm_falls = 0;
        sync_rises = 0;
        sync_falls = 0;
    endtask

    // Hold dclk and sdata low without sync
    always @(posedge dclk) check(sync === 1'b1, "dclk rose without sync");
    // sdata may rise on the clock that raises sync, so look 1 ns later
    always @(posedge sdata) begin
        #1;
        check(sync === 1'b1, "sdata rose without sync");
    end
    always @(negedge sync) begin
        #1;
        check(dclk === 1'b0 && sdata === 1'b0, "dclk or sdata high after sync fell");
    end

    // Keep dclk high for half a bit, and move sdata only after dclk has fallen
    real dclk_rise_ns = 0.0;
    real dclk_fall_ns = 0.0;

    int dclk_rises = 0;

    always @(posedge dclk) begin
        dclk_rise_ns = $realtime;
        dclk_rises++;
    end

    always @(negedge dclk) begin
        dclk_fall_ns = $realtime;
        if (sync === 1'b1)
            check(dclk_fall_ns - dclk_rise_ns > 0.35 * BIT_NS && dclk_fall_ns - dclk_rise_ns < 0.65 * BIT_NS,
                "dclk high for other than half a bit");
    end

    always @(sdata)
        if (sync === 1'b1) check(dclk === 1'b0 && $realtime > dclk_fall_ns, "sdata moved with dclk high");

    // Bits sent, with their nominal start times
    bit bit_value [MAX_BITS];
    real bit_start_ns [MAX_BITS];
    int bit_total = 0;

    // Data edges sent
    real edge_ns [MAX_BITS];
    int edges = 0;

    // Check sdata and the place of every dclk rise against the bits sent
    bit check_sdata = 1'b0;
    bit have_previous = 1'b0;
    int previous_index = 0;
    int search_index = 0;
    int dclk_checked = 0;

    always @(posedge sync) have_previous = 1'b0;

    always @(posedge dclk)
        if (check_sdata) begin : sdata_check
            real t;
            real position;
            t = $realtime - LATENCY_NS;
            while (search_index + 1 < bit_total && bit_start_ns[search_index + 1] <= t)
                search_index++;
            position = (t - bit_start_ns[search_index]) / BIT_NS;
            check(position > 0.25 && position < 0.75, "dclk rose away from the bit centre");
            if (!have_previous) begin
                check(search_index > 0 && sdata === bit_value[search_index - 1],
                    "sdata at the first dclk not the bit before it");
            end else begin
                check(search_index == previous_index + 1, "dclk skipped or repeated a bit");
                check(sdata === bit_value[previous_index], "sdata wrong");
            end
            previous_index = search_index;
            have_previous = 1'b1;
            dclk_checked++;
        end

    // Holder model for noise before a packet: stale until an arm pulse ends in the packet
    bit holders_stale = 1'b0;
    real packet_start_ns = 0.0;

    always @(negedge arm)
        if (holders_stale && $realtime > packet_start_ns) holders_stale = 1'b0;

    // Send bit_value[0 .. count-1] from now, each boundary moved by up to jitter bits
    task automatic send_packet(input int count, input real jitter);
        real start;
        real target;
        start = $realtime;
        packet_start_ns = start;
        bit_total = count;
        search_index = 0;
        edges = 0;
        for (int k = 0; k < count; k++) bit_start_ns[k] = start + k * BIT_NS;
        for (int k = 0; k < count; k++) begin
            target = start + k * BIT_NS;
            if (k > 0) target += jitter * BIT_NS * uniform();
            if (bit_value[k] != data) begin
                if (holders_stale) target += bit_value[k] ? STALE_SHIFT_NS : -STALE_SHIFT_NS;
                wait_until(target);
                data = bit_value[k];
                edge_ns[edges] = $realtime;
                edges++;
            end
        end
        wait_until(start + count * BIT_NS);
    endtask

    // Fill bit_value from a string of 0 and 1 at an offset, returning the end
    function automatic int put_bits(input int at, input string pattern);
        for (int i = 0; i < pattern.len(); i++) bit_value[at + i] = pattern[i] == "1";
        return at + pattern.len();
    endfunction

    // Toggle data after each interval, given in bits
    real interval_bits [MAX_BITS];

    task automatic send_intervals(input int count);
        edges = 0;
        for (int k = 0; k < count; k++) begin
            #(interval_bits[k] * BIT_NS);
            data = ~data;
            edge_ns[edges] = $realtime;
            edges++;
        end
    endtask

    // Power up or drop acq, then raise it
    real acq_rise_ns = 0.0;

    task automatic acquire(input real low_ns);
        acq = 1'b0;
        #(low_ns);
        acq = 1'b1;
        acq_rise_ns = $realtime;
        clear_events;
    endtask

    // Wait for an event for at most limit_ns, and fail if it does not come
    task automatic wait_arm_rise(input real limit_ns);
        int count;
        real limit;
        count = arm_rises;
        limit = $realtime + limit_ns;
        while (arm_rises == count && $realtime < limit) #10;
        check(arm_rises != count, "arm did not rise");
    endtask

    task automatic wait_arm_fall(input real limit_ns);
        int count;
        real limit;
        count = arm_falls;
        limit = $realtime + limit_ns;
        while (arm_falls == count && $realtime < limit) #10;
        check(arm_falls != count, "arm did not fall");
    endtask

    task automatic wait_dclk_rise(input real limit_ns);
        int count;
        real limit;
        count = dclk_rises;
        limit = $realtime + limit_ns;
        while (dclk_rises == count && $realtime < limit) #10;
        check(dclk_rises != count, "dclk did not rise");
    endtask

    task automatic wait_sync(input real limit_ns);
        real limit;
        limit = $realtime + limit_ns;
        while (sync !== 1'b1 && $realtime < limit) #10;
        check(sync === 1'b1, "sync did not rise");
    endtask

    // Wait for the start arm to end
    task automatic wait_start_arm;
        if (arm_falls == 0) wait_arm_fall(20000.0);
    endtask

    // First arm fall after acq rose
    function automatic real start_arm_fall();
        return arm_falls > 0 ? arm_fall_ns[0] : 1.0e12;
    endfunction

    // Preamble and data of the chain's mode-1 packet
    function automatic int chain_packet(input int extra);
        int n;
        n = put_bits(0, "10101010");
        n = put_bits(n, "11100010");
        for (int k = 0; k < extra; k++) bit_value[n + k] = uniform() > 0.0;
        return n + extra;
    endfunction

    // Cases
    // Outputs are unknown only until the first clock edge, which applies the level of acq
    task automatic case_reset;
        begin_case("reset");
        @(posedge clk);
        #1;
        watch_unknown = 1'b1;
        check(arm === 1'b1 && sync === 1'b0 && sdata === 1'b0 && dclk === 1'b0,
            "outputs not at their reset values");
        for (int k = 0; k < 40; k++) begin
            #250 data = ~data;
            check(arm === 1'b1 && sync === 1'b0 && sdata === 1'b0 && dclk === 1'b0,
                "outputs left their reset values with acq low");
        end
        data = 1'b0;
        acq = 1'b1;
        acq_rise_ns = $realtime;
        clear_events;
        #20000;
        check(arm_falls >= 1, "arm never fell after acq rose");
        check(start_arm_fall() - acq_rise_ns >= 6000.0 && start_arm_fall() - acq_rise_ns <= 6500.0,
            "arm fell outside 6.0 to 6.5 us after acq rose");
        check(sync_rises == 0, "sync rose with data still");
        end_case;
    endtask

    task automatic case_idle_rearm;
        real fall;
        begin_case("idle_rearm");
        data = 1'b0;
        acquire(2000.0);
        #100000;
        check(arm_rises >= 4, "fewer than four arm pulses in 100 us of still data");
        fall = start_arm_fall();
        if (arm_rises >= 1)
            check(arm_rise_ns[0] - fall >= 2.0 * BIT_NS && arm_rise_ns[0] - fall <= 2.0 * BIT_NS + 500.0,
                "first re-arm not 2 bits after the start arm");
        for (int k = 0; k < arm_rises && k < MAX_EVENTS - 1; k++) begin
            if (k + 1 < arm_falls) begin
                check(arm_fall_ns[k + 1] - arm_rise_ns[k] >= 2900.0
                    && arm_fall_ns[k + 1] - arm_rise_ns[k] <= 3100.0, "arm pulse not 3 us");
                if (k + 1 < arm_rises)
                    check(arm_rise_ns[k + 1] - arm_fall_ns[k + 1] >= 2.0 * BIT_NS,
                        "arm pulse within the two-bit hold-off");
            end
        end
        check(sync_rises == 0, "sync rose with data still");
        end_case;
    endtask

    task automatic case_preamble_jitter;
        int n;
        real fall;
        int first;
        begin_case("preamble_jitter");
        seed = 1;
        data = 1'b0;
        n = chain_packet(24);
        acquire(6000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        send_packet(n, 0.03);
        check_sdata = 1'b0;
        fall = start_arm_fall();
        check(arm_rises == 0, "arm pulsed during the preamble");
        check(sync_rises == 1 && sync_falls == 0, "sync did not rise once and stay");
        first = 0;
        while (first < edges && edge_ns[first] < fall) first++;
        if (first + 3 < edges && sync_rises > 0)
            check(sync_rise_ns[0] > edge_ns[first + 3] && sync_rise_ns[0] < edge_ns[first + 3] + 2000.0,
                "sync not at the third one-bit interval after arm fell");
        check(dclk_checked >= n - 6, "too few dclk rises after sync");
        end_case;
    endtask

    // The same packet with its preamble inverted, so that sync rises on the other polarity of
    // edge and the first dclk after it hands over a 1 where preamble_jitter hands over a 0
    task automatic case_preamble_inverted;
        int n;
        begin_case("preamble_inverted");
        seed = 2;
        data = 1'b1;
        n = put_bits(0, "01010101");
        n = put_bits(n, "11100010");
        for (int k = 0; k < 24; k++) bit_value[n + k] = uniform() > 0.0;
        n = n + 24;
        acquire(6000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        send_packet(n, 0.03);
        check_sdata = 1'b0;
        check(sync_rises == 1 && sync_falls == 0, "sync did not rise once and stay");
        check(dclk_checked >= n - 6, "too few dclk rises after sync");
        end_case;
    endtask

    // Preamble, then runs of 1 to 32 equal bits
    function automatic int run_packet();
        int n;
        bit value;
        n = put_bits(0, "10101010");
        value = 1'b1;
        for (int run = 1; run <= 32; run++) begin
            for (int k = 0; k < run; k++) bit_value[n + k] = value;
            n += run;
            value = ~value;
        end
        return put_bits(n, "1010");
    endfunction

    task automatic case_runs(input string name, input real ppm);
        int n;
        begin_case(name);
        clk_half_ns = CLK_NS / 2.0 / (1.0 + ppm * 1.0e-6);
        seed = 2;
        data = 1'b0;
        n = run_packet();
        acquire(6000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        send_packet(n, 0.03);
        check_sdata = 1'b0;
        check(sync_rises == 1 && sync_falls == 0, "sync did not rise once and stay");
        check(dclk_checked >= n - 6, "too few dclk rises after sync");
        clk_half_ns = CLK_NS / 2.0;
        end_case;
    endtask

    task automatic case_glitches;
        int n;
        begin_case("glitches_filtered");
        seed = 7;
        data = 1'b0;
        n = chain_packet(40);
        acquire(6000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        fork
            send_packet(n, 0.03);
            begin
                // Glitches of 400 ns, under the filter's three clocks, at 0.3 bit into every other bit
                wait_sync(20.0 * BIT_NS);
                for (int k = 0; k < 18; k++) begin
                    wait_until(packet_start_ns + (18.3 + 2.0 * k) * BIT_NS);
                    chatter = 1'b1;
                    #400 chatter = 1'b0;
                end
            end
        join
        check_sdata = 1'b0;
        check(sync_rises == 1 && sync_falls == 0, "sync did not rise once and stay");
        check(dclk_checked >= n - 8, "too few dclk rises after sync");
        end_case;
    endtask

    task automatic case_noise_then_packet;
        int n;
        int pulses_in_noise;
        real t_end;
        real interval;
        begin_case("noise_then_packet");
        seed = 3;
        data = 1'b0;
        acquire(6000.0);
        t_end = $realtime + 100000.0;
        while ($realtime < t_end) begin
            interval = -2000.0 * $ln((uniform() + 1.0) / 2.0 + 1.0e-6);
            if (interval < 150.0) interval = 150.0;
            #(interval);
            data = ~data;
        end
        check(sync_rises == 0, "sync rose on noise");
        pulses_in_noise = arm_rises;
        check(pulses_in_noise >= 2, "arm did not pulse during the noise");
        n = chain_packet(24);
        holders_stale = 1'b1;
        check_sdata = 1'b1;
        dclk_checked = 0;
        send_packet(n, 0.03);
        check_sdata = 1'b0;
        check(!holders_stale, "no arm pulse ended during the packet");
        check(sync_rises == 1, "the packet did not raise sync once");
        if (sync_rises > 0)
            check(sync_rise_ns[0] < packet_start_ns + 8.0 * BIT_NS,
                "sync not within the 8-bit preamble");
        check(dclk_checked >= 16, "too few dclk rises after sync");
        holders_stale = 1'b0;
        end_case;
    endtask

    task automatic case_acq_drop(input string name, input real low_ns);
        int n;
        real drop;
        begin_case(name);
        seed = 4;
        data = 1'b0;
        n = chain_packet(24);
        acquire(6000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        fork
            send_packet(n, 0.03);
            begin
                #(20.0 * BIT_NS);
                check(sync === 1'b1, "no sync before acq dropped");
                acq = 1'b0;
                drop = $realtime;
                #1;
                check(arm === 1'b1 && sync === 1'b0 && sdata === 1'b0 && dclk === 1'b0,
                    "outputs not reset 1 ns after acq fell");
                #(low_ns - 1.0);
                check(arm === 1'b1 && sync === 1'b0 && sdata === 1'b0 && dclk === 1'b0,
                    "outputs left their reset values with acq low");
                acq = 1'b1;
                acq_rise_ns = $realtime;
                clear_events;
            end
        join
        check(arm_falls >= 1 && start_arm_fall() - acq_rise_ns >= 6000.0
            && start_arm_fall() - acq_rise_ns <= 6500.0, "arm not 6 us after acq rose again");
        check_sdata = 1'b0;

        // Send a new packet after the drop
        n = chain_packet(16);
        acquire(2000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        send_packet(n, 0.03);
        check_sdata = 1'b0;
        check(sync_rises == 1 && sync_falls == 0, "the packet after the drop did not raise sync");
        check(dclk_checked >= 16, "too few dclk rises after sync");
        end_case;
    endtask

    task automatic case_data_stops;
        int n;
        real last;
        begin_case("data_stops");
        seed = 5;
        data = 1'b0;
        n = chain_packet(8);
        bit_value[n] = ~bit_value[n - 1];
        for (int k = n + 1; k < n + 40; k++) bit_value[k] = bit_value[n];
        acquire(6000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        send_packet(n + 40, 0.03);
        check_sdata = 1'b0;
        last = edge_ns[edges - 1];
        check(sync_rises == 1 && sync_falls == 1, "sync did not rise and fall once");
        if (sync_falls > 0) begin
            check(sync_fall_ns[0] - last > 32.0 * BIT_NS && sync_fall_ns[0] - last < 33.5 * BIT_NS,
                "sync fell outside 32 to 33.5 bits after the last edge");
            check(arm_rises >= 1 && arm_rise_ns[0] >= sync_fall_ns[0]
                && arm_rise_ns[0] - sync_fall_ns[0] < 500.0, "no arm pulse as sync fell");
        end
        end_case;
    endtask

    task automatic case_mode_change;
        int n;
        real rise;
        real centre;
        begin_case("mode_change");
        seed = 6;
        data = 1'b0;
        mode = 1'b0;
        n = chain_packet(40);
        acquire(6000.0);
        check_sdata = 1'b1;
        dclk_checked = 0;
        fork
            send_packet(n, 0.03);
            begin
                #(20.3 * BIT_NS);
                check(sync === 1'b1, "no sync before mode rose");
                mode = 1'b1;
                rise = $realtime;
                wait_arm_rise(2.0 * BIT_NS);
                rise = arm_rise_ns[arm_rises - 1] - rise;
                centre = dclk_rise_ns;
                check(rise < 1.2 * BIT_NS, "arm not within a bit of mode rising");
                check(arm_rise_ns[arm_rises - 1] - centre < 1.0, "arm pulse not at a dclk rise");

                // Chatter on data while the holders follow demod
                #100 chatter = 1'b1;
                #850 chatter = 1'b0;
                wait_arm_fall(2.0 * BIT_NS);
                check(arm_fall_ns[arm_falls - 1] - arm_rise_ns[arm_rises - 1] >= 2900.0
                    && arm_fall_ns[arm_falls - 1] - arm_rise_ns[arm_rises - 1] <= 3100.0,
                    "arm pulse after mode rose not 3 us");

                // The bit clock runs free through the pulse
                wait_dclk_rise(BIT_NS);
                check(dclk_rise_ns - centre > 0.95 * BIT_NS && dclk_rise_ns - centre < 1.05 * BIT_NS,
                    "dclk moved by the chatter in the mode pulse");
                #(8.0 * BIT_NS);
                mode = 1'b0;
            end
        join
        check_sdata = 1'b0;
        check(arm_rises == 1, "not exactly one arm pulse for the mode change");
        check(sync_rises == 1 && sync_falls == 0, "sync did not stay high through the mode change");
        check(dclk_checked >= n - 8, "too few dclk rises after sync");
        end_case;
    endtask

    task automatic case_mode_before_sync;
        begin_case("mode_before_sync");
        data = 1'b0;
        mode = 1'b0;
        acquire(6000.0);
        wait_start_arm;
        wait_until(start_arm_fall() + 1000.0);
        for (int k = 0; k < 3; k++) interval_bits[k] = 1.0;
        send_intervals(3);
        mode = 1'b1;
        wait_arm_rise(2000.0);
        check(arm_rises == 1 && $realtime - edge_ns[2] < 1500.0, "no arm pulse as mode rose before sync");

        // Chatter across the end of the pulse, which only moves the reference edge
        #1500 chatter = 1'b1;
        #1200 chatter = 1'b0;
        wait_until(edge_ns[2] + 0.7 * BIT_NS);
        for (int k = 0; k < 5; k++) interval_bits[k] = 1.0;
        interval_bits[0] = 0.3;
        send_intervals(5);
        #(2.0 * BIT_NS);
        check(sync_rises == 1, "no sync after the mode pulse");
        if (sync_rises > 0)
            check(sync_rise_ns[0] > edge_ns[3] && sync_rise_ns[0] < edge_ns[3] + 2000.0,
                "sync not at the third interval after the mode pulse");
        mode = 1'b0;
        end_case;
    endtask

    task automatic case_mode_in_start;
        real rise;
        begin_case("mode_in_start_arm");
        data = 1'b0;
        mode = 1'b0;

        // Early in the start arming, which has more than 3 us left
        acquire(2000.0);
        #1000 mode = 1'b1;
        wait_start_arm;
        check(start_arm_fall() - acq_rise_ns >= 6000.0 && start_arm_fall() - acq_rise_ns <= 6500.0,
            "mode rising early in the start arming moved its end");
        mode = 1'b0;

        // Late in the start arming, which then lasts 3 us past the rise
        acquire(2000.0);
        #5000 mode = 1'b1;
        rise = $realtime;
        wait_start_arm;
        check(start_arm_fall() - rise >= 3000.0 && start_arm_fall() - rise <= 4200.0,
            "mode rising late in the start arming did not give 3 us of arm");
        mode = 1'b0;
        end_case;
    endtask

    task automatic case_two_good_then_bad;
        begin_case("two_good_then_bad");
        data = 1'b0;
        acquire(6000.0);
        wait_start_arm;
        wait_until(start_arm_fall() + 2000.0);
        interval_bits[0] = 1.0;
        interval_bits[1] = 1.0;
        interval_bits[2] = 1.0;
        interval_bits[3] = 0.6;
        interval_bits[4] = 1.0;
        interval_bits[5] = 1.0;
        send_intervals(6);
        #(1.2 * BIT_NS);
        check(sync_rises == 0, "sync rose after two good intervals");
        check(arm_rises == 1, "no arm pulse for the bad interval");
        end_case;
    endtask

    task automatic case_interval_window;
        real limits [4];
        bit good [4];
        begin_case("interval_window");
        limits[0] = 0.85;
        limits[1] = 1.15;
        limits[2] = 0.75;
        limits[3] = 1.25;
        good[0] = 1'b1;
        good[1] = 1'b1;
        good[2] = 1'b0;
        good[3] = 1'b0;
        for (int j = 0; j < 4; j++) begin
            data = 1'b0;
            acquire(6000.0);
            wait_start_arm;
            wait_until(start_arm_fall() + 2.5 * BIT_NS);
            for (int k = 0; k < 4; k++) interval_bits[k] = limits[j];
            interval_bits[0] = 1.0;
            send_intervals(4);
            #(1.0 * BIT_NS);
            if (good[j]) check(sync_rises == 1, "no sync on intervals inside one bit ±20 %");
            else check(sync_rises == 0, "sync on intervals outside one bit ±20 %");
        end
        end_case;
    endtask

    task automatic case_timing_lost;
        real first_rise;
        real second_rise;
        real shift;
        begin_case("timing_lost");
        data = 1'b0;
        acquire(6000.0);
        wait_start_arm;
        wait_until(start_arm_fall() + 1000.0);
        for (int k = 0; k < 24; k++) interval_bits[k] = 1.0;

        // One edge 0.4 bit late among four, then two within four
        interval_bits[8] = 1.4;
        interval_bits[9] = 0.6;
        interval_bits[16] = 1.4;
        interval_bits[17] = 0.6;
        interval_bits[18] = 1.4;

        // After the loss a short interval, which a new start must not judge
        interval_bits[19] = 0.72;
        fork
            send_intervals(23);
            begin
                // Measure the pull of the late edge on the next dclk rise
                wait (edges == 8);
                wait_dclk_rise(BIT_NS);
                first_rise = dclk_rise_ns - edge_ns[7];
                wait (edges == 9);
                wait_dclk_rise(BIT_NS);
                second_rise = dclk_rise_ns - edge_ns[7] - 1.4 * BIT_NS;
                shift = (second_rise - first_rise + 0.4 * BIT_NS) / BIT_NS;
                check(shift > 0.05 && shift < 0.15, "a late edge did not pull dclk by a quarter");
            end
        join
        #(1.0 * BIT_NS);
        check(sync_rises == 2 && sync_falls == 1, "sync did not rise, fall and rise again");
        if (sync_falls > 0)
            check(sync_fall_ns[0] > edge_ns[18] && sync_fall_ns[0] < edge_ns[18] + 2000.0,
                "sync did not fall at the second off-grid interval of four");
        if (sync_rises > 1)
            check(sync_rise_ns[1] > edge_ns[22] && sync_rise_ns[1] < edge_ns[22] + 2000.0,
                "sync did not rise again at the third interval after the loss");
        end_case;
    endtask

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("build/rtl/pohdem_ctrl_tb.vcd");
            $dumpvars(0, pohdem_ctrl_tb);
        end

        case_reset;
        case_idle_rearm;
        case_preamble_jitter;
        case_preamble_inverted;
        case_runs("runs_1_to_32", 0.0);
        case_runs("clock_plus_200ppm", 200.0);
        case_runs("clock_minus_200ppm", -200.0);
        case_glitches;
        case_noise_then_packet;
        case_acq_drop("acq_drop_2us", 2000.0);
        case_acq_drop("acq_drop_100ns", 100.0);
        case_data_stops;
        case_mode_change;
        case_mode_before_sync;
        case_mode_in_start;
        case_two_good_then_bad;
        case_interval_window;
        case_timing_lost;

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs, without a failures line
    initial begin
        #100000000;
        $display("testbench timed out");
        $fatal(1);
    end

endmodule
