// Self-checking testbench of chop_ctrl against a cycle-level reference model
`timescale 1ns / 1ns

module chop_ctrl_tb;

    localparam int HALF_PERIOD = 10000;
    localparam int WAKE_PERIODS = 1;
    localparam int SETTLE_PERIODS = 8;
    localparam int READY_PERIODS = 10;
    localparam int SYNC_STAGES = 2;
    localparam int FULL_RUN = WAKE_PERIODS + SETTLE_PERIODS + READY_PERIODS + 1;
    localparam int MAX_PERIODS = 2000;
    localparam int MAX_REPORTED = 20;

    // Every complete wake, settle and ready window of the stimulus below is counted, so a
    // sequence that never reaches ready shows up here even if the model agrees with it.
    localparam int EXPECTED_WAKE_WINDOWS = 11;
    localparam int EXPECTED_SETTLE_WINDOWS = 15;
    localparam int EXPECTED_READY_WINDOWS = 13;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic hold = 1'b0;
    logic chop_en, settle, ready, pd;

    chop_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .hold(hold),
        .chop_en(chop_en),
        .settle(settle),
        .ready(ready),
        .pd(pd)
    );

    always #HALF_PERIOD clk = ~clk;

    // reference model
    // The model keeps the number of consecutive rising edges at which the synchronised
    // inputs showed en without hold, and derives the outputs from that run length. A run
    // from power-down spends its first WAKE_PERIODS with pd low and chop_en still low,
    // and a run from hold starts settling at once.
    logic [SYNC_STAGES-1:0] en_line, hold_line;
    logic en_seen, hold_seen, en_seen_before;
    int run_length, settled;
    bit from_power_down;
    logic expect_chop_en = 1'b0;
    logic expect_settle = 1'b1;
    logic expect_ready = 1'b0;
    logic expect_pd = 1'b1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_line = '0;
            hold_line = '0;
            en_seen = 1'b0;
            hold_seen = 1'b0;
            run_length = 0;
            from_power_down = 1'b0;
        end else begin
            en_seen_before = en_seen;
            en_seen = en_line[SYNC_STAGES-1];
            hold_seen = hold_line[SYNC_STAGES-1];
            en_line = {en_line[SYNC_STAGES-2:0], en};
            hold_line = {hold_line[SYNC_STAGES-2:0], hold};
            if (en_seen && !en_seen_before)
                from_power_down = !hold_seen;
            else if (hold_seen)
                from_power_down = 1'b0;
            if (en_seen && !hold_seen)
                run_length = run_length < FULL_RUN ? run_length + 1 : FULL_RUN;
            else
                run_length = 0;
        end
    end

    always @(negedge clk or negedge rst_n) begin
        settled = from_power_down ? run_length - WAKE_PERIODS : run_length;
        if (!rst_n || !en_seen) begin
            expect_chop_en = 1'b0;
            expect_settle = 1'b1;
            expect_ready = 1'b0;
            expect_pd = 1'b1;
        end else if (hold_seen) begin
            expect_chop_en = 1'b0;
            expect_settle = 1'b0;
            expect_ready = 1'b0;
            expect_pd = 1'b0;
        end else if (settled < 1) begin
            expect_chop_en = 1'b0;
            expect_settle = 1'b1;
            expect_ready = 1'b0;
            expect_pd = 1'b0;
        end else begin
            expect_chop_en = 1'b1;
            expect_settle = settled <= SETTLE_PERIODS;
            expect_ready = settled > SETTLE_PERIODS + READY_PERIODS;
            expect_pd = 1'b0;
        end
    end

    // checks
    int failures = 0;
    bit checking = 1'b0;
    bit done = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTED)
            $display("mismatch at %0t ns: %s", $time, what);
    endtask

    always @(chop_en or settle or ready or pd)
        if (checking && clk !== 1'b0)
            fail($sformatf("outputs changed while clk was high (chop_en %b, settle %b, ready %b, pd %b)",
                           chop_en, settle, ready, pd));

    // Reset takes the outputs to power-down at once, whatever the clock does.
    always @(negedge rst_n) begin
        #1;
        if (checking && (chop_en !== 1'b0 || settle !== 1'b1 || ready !== 1'b0 || pd !== 1'b1))
            fail($sformatf("reset asserted, chop_en %b settle %b ready %b pd %b", chop_en, settle, ready, pd));
    end

    // period counts, taken from the outputs alone
    int wake_count, settle_count, wait_count;
    int wake_windows = 0;
    int settle_windows = 0;
    int ready_windows = 0;
    bit counting_wake = 1'b0;
    bit counting_settle = 1'b0;
    bit counting_wait = 1'b0;
    logic last_chop_en = 1'b0;
    logic last_pd = 1'b1;

    task automatic count_wake;
        if (last_pd === 1'b1 && pd === 1'b0 && chop_en === 1'b0 && settle === 1'b1) begin
            counting_wake = 1'b1;
            wake_count = 1;
        end else if (counting_wake) begin
            if (pd === 1'b0 && chop_en === 1'b1) begin
                if (wake_count != WAKE_PERIODS)
                    fail($sformatf("chop_en rose %0d periods after pd fell", wake_count));
                wake_windows++;
                counting_wake = 1'b0;
            end else if (pd === 1'b0 && chop_en === 1'b0 && settle === 1'b1) begin
                wake_count++;
            end else begin
                counting_wake = 1'b0;
            end
        end
        last_pd = pd;
    endtask

    task automatic count_periods;
        if (chop_en !== 1'b1) begin
            counting_settle = 1'b0;
            counting_wait = 1'b0;
        end else begin
            if (last_chop_en !== 1'b1) begin
                counting_settle = 1'b1;
                counting_wait = 1'b0;
                settle_count = 0;
            end
            if (counting_settle) begin
                if (settle === 1'b1) begin
                    settle_count++;
                end else begin
                    if (settle_count != SETTLE_PERIODS)
                        fail($sformatf("settle high for %0d periods after chop_en rose", settle_count));
                    settle_windows++;
                    counting_settle = 1'b0;
                    counting_wait = 1'b1;
                    wait_count = 0;
                end
            end
            if (counting_wait) begin
                if (ready !== 1'b1) begin
                    wait_count++;
                end else begin
                    if (wait_count != READY_PERIODS)
                        fail($sformatf("ready rose %0d periods after settle fell", wait_count));
                    ready_windows++;
                    counting_wait = 1'b0;
                end
            end
        end
        last_chop_en = chop_en;
    endtask

    always @(clk) begin
        #1;
        if (checking) begin
            if (chop_en !== expect_chop_en || settle !== expect_settle || ready !== expect_ready ||
                    pd !== expect_pd)
                fail($sformatf("chop_en %b settle %b ready %b pd %b, model %b %b %b %b", chop_en, settle, ready,
                               pd, expect_chop_en, expect_settle, expect_ready, expect_pd));
            if (pd === 1'b1 && (chop_en !== 1'b0 || settle !== 1'b1 || ready !== 1'b0))
                fail($sformatf("pd high with chop_en %b settle %b ready %b", chop_en, settle, ready));
            if (clk === 1'b0) begin
                count_wake();
                count_periods();
            end
        end
    end

    // watchdog
    int periods = 0;

    always @(posedge clk) begin
        periods++;
        if (periods > MAX_PERIODS)
            $fatal(1, "watchdog: %0d clock periods and the stimulus has not ended", MAX_PERIODS);
    end

    // stimulus
    // Input changes land at these times after a rising edge of clk, which stays high for 10000 ns.
    int step = 0;

    function automatic int offset(input int index);
        case (index % 7)
            0: return 1;
            1: return 2900;
            2: return 9999;
            3: return 10001;
            4: return 13700;
            5: return 19999;
            default: return 6100;
        endcase
    endfunction

    task automatic wait_periods(input int count);
        repeat (count) @(posedge clk);
        #(offset(step));
        step++;
    endtask

    task automatic wait_low_phase(input int count);
        repeat (count) @(posedge clk);
        #(HALF_PERIOD + 3000);
    endtask

    initial begin
        // reset, applied and released while clk is low
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        checking = 1'b1;
        wait_low_phase(3);
        rst_n = 1'b1;
        wait_periods(5);

        // start, settle, wait and run
        en = 1'b1;
        wait_periods(24);

        // hold during run, then re-settle
        hold = 1'b1;
        wait_periods(6);
        hold = 1'b0;
        wait_periods(24);

        // hold during settle
        en = 1'b0;
        wait_periods(4);
        en = 1'b1;
        wait_periods(6);
        hold = 1'b1;
        wait_periods(4);
        hold = 1'b0;
        wait_periods(24);

        // hold during the wait for ready
        hold = 1'b1;
        wait_periods(3);
        hold = 1'b0;
        wait_periods(14);
        hold = 1'b1;
        wait_periods(3);
        hold = 1'b0;
        wait_periods(24);

        // en falls during settle, during the wait and during run
        en = 1'b0;
        wait_periods(5);
        en = 1'b1;
        wait_periods(6);
        en = 1'b0;
        wait_periods(5);
        en = 1'b1;
        wait_periods(14);
        en = 1'b0;
        wait_periods(5);
        en = 1'b1;
        wait_periods(24);
        en = 1'b0;
        wait_periods(5);

        // en falls during hold
        en = 1'b1;
        wait_periods(24);
        hold = 1'b1;
        wait_periods(4);
        en = 1'b0;
        wait_periods(4);
        hold = 1'b0;
        wait_periods(4);
        en = 1'b1;
        wait_periods(24);

        // en and hold change together
        {en, hold} = 2'b01;
        wait_periods(4);
        {en, hold} = 2'b10;
        wait_periods(24);
        {en, hold} = 2'b01;
        wait_periods(4);
        {en, hold} = 2'b11;
        wait_periods(4);
        {en, hold} = 2'b00;
        wait_periods(4);
        {en, hold} = 2'b11;
        wait_periods(4);
        hold = 1'b0;
        wait_periods(6);
        {en, hold} = 2'b01;
        wait_periods(3);
        {en, hold} = 2'b10;
        wait_periods(24);
        en = 1'b0;
        wait_periods(5);

        // en falls during the wake period, and hold arrives during it
        en = 1'b1;
        wait_periods(1);
        en = 1'b0;
        wait_periods(5);
        en = 1'b1;
        wait_periods(1);
        hold = 1'b1;
        wait_periods(4);
        hold = 1'b0;
        wait_periods(24);
        en = 1'b0;
        wait_periods(5);

        // short pulses
        // The first en pulse spans one rising edge and is taken once, as one wake period.
        // The second falls between two rising edges, so the synchroniser never sees it.
        @(posedge clk);
        #(2 * HALF_PERIOD - 1000) en = 1'b1;
        #3000 en = 1'b0;
        wait_periods(6);
        @(posedge clk);
        #2000 en = 1'b1;
        #5000 en = 1'b0;
        wait_periods(6);
        en = 1'b1;
        wait_periods(24);
        @(posedge clk);
        #(2 * HALF_PERIOD - 500) hold = 1'b1;
        #1000 hold = 1'b0;
        wait_periods(24);

        // reset during run
        wait_low_phase(1);
        rst_n = 1'b0;
        wait_low_phase(2);
        rst_n = 1'b1;
        wait_periods(24);
        en = 1'b0;
        wait_periods(5);

        if (wake_windows != EXPECTED_WAKE_WINDOWS)
            fail($sformatf("%0d complete wake windows, the stimulus makes %0d", wake_windows,
                           EXPECTED_WAKE_WINDOWS));
        if (settle_windows != EXPECTED_SETTLE_WINDOWS)
            fail($sformatf("%0d complete settle windows, the stimulus makes %0d", settle_windows,
                           EXPECTED_SETTLE_WINDOWS));
        if (ready_windows != EXPECTED_READY_WINDOWS)
            fail($sformatf("%0d complete ready windows, the stimulus makes %0d", ready_windows,
                           EXPECTED_READY_WINDOWS));
        done = 1'b1;
        $finish;
    end

    // A run that stops before the last case counts as a failure.
    final begin
        if (!done) begin
            failures++;
            $display("error: the run ended early, at %0t ns", $time);
        end
        $display("failures = %0d", failures);
    end

endmodule
