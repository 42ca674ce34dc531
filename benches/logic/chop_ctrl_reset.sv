// Reset test of chop_ctrl: unknown output values from reset onwards
`timescale 1ns / 1ns

module chop_ctrl_reset;

    localparam int HALF_PERIOD = 10000;
    localparam int MAX_PERIODS = 500;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'bx;
    logic hold = 1'bx;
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

    // sampling
    int unknown_outputs = 0;
    int samples = 0;
    bit sampling = 1'b0;
    bit done = 1'b0;

    task automatic sample(input string where);
        samples++;
        if ($isunknown({chop_en, settle, ready, pd})) begin
            unknown_outputs += int'($isunknown(chop_en)) + int'($isunknown(settle)) + int'($isunknown(ready)) +
                               int'($isunknown(pd));
            $display("unknown at %0t ns, %s: chop_en %b settle %b ready %b pd %b", $time, where,
                     chop_en, settle, ready, pd);
        end
    endtask

    always @(clk) begin
        #1;
        if (sampling)
            sample(clk ? "after a rising edge" : "after a falling edge");
    end

    // watchdog
    int periods = 0;

    always @(posedge clk) begin
        periods++;
        if (periods > MAX_PERIODS)
            $fatal(1, "watchdog: %0d clock periods and the stimulus has not ended", MAX_PERIODS);
    end

    // stimulus
    task automatic low_phase(input int count);
        repeat (count) @(posedge clk);
        #(HALF_PERIOD + 4000);
    endtask

    initial begin
        // reset with unknown inputs, then with every pair of known levels
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1 sample("just after reset was applied");
        sampling = 1'b1;
        repeat (3) @(posedge clk);
        #3000 {en, hold} = 2'b11;
        repeat (2) @(posedge clk);
        #3000 {en, hold} = 2'b10;
        repeat (2) @(posedge clk);
        #3000 {en, hold} = 2'b01;
        repeat (2) @(posedge clk);
        #3000 {en, hold} = 2'b00;

        // release with en low, then start
        low_phase(2);
        rst_n = 1'b1;
        #1 sample("just after reset was released");
        repeat (8) @(posedge clk);
        #3000 en = 1'b1;
        repeat (24) @(posedge clk);

        // second reset, inputs unknown while it is low
        low_phase(1);
        rst_n = 1'b0;
        #1 sample("just after reset was applied");
        {en, hold} = 2'bxx;
        repeat (3) @(posedge clk);
        #3000 {en, hold} = 2'b00;

        // release while clk is high, then start and hold
        repeat (2) @(posedge clk);
        #5000 rst_n = 1'b1;
        #1 sample("just after reset was released");
        repeat (6) @(posedge clk);
        #7000 en = 1'b1;
        repeat (24) @(posedge clk);
        #3000 hold = 1'b1;
        repeat (4) @(posedge clk);
        #3000 hold = 1'b0;
        repeat (24) @(posedge clk);

        done = 1'b1;
        $display("%0d samples", samples);
        $finish;
    end

    // A run that stops before the last case prints no count.
    final begin
        if (done)
            $display("unknown_outputs = %0d", unknown_outputs);
        else
            $display("error: the run ended early, at %0t ns", $time);
    end

endmodule
