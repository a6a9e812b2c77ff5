`timescale 1ns/1ps

module cusp_wake_reset;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic rst_n = 1'b1;

    logic by_pd_en, by_pd_hold, by_pd_ready;
    logic by_rst_en, by_rst_hold, by_rst_ready;

    int unknown_outputs = 0;
    int samples[2] = '{0, 0};
    int count_samples[2] = '{0, 0};
    int wakes[2] = '{0, 0};
    bit checking[2] = '{1'b0, 1'b0};

    always #20 clk = ~clk;

    // one sequencer reset by pd, one by rst_n, both from power-up with every register unknown
    cusp_wake by_pd (
        .clk(clk),
        .rst_n(1'b1),
        .pd(pd),
        .en(by_pd_en),
        .hold(by_pd_hold),
        .ready(by_pd_ready)
    );

    cusp_wake by_rst (
        .clk(clk),
        .rst_n(rst_n),
        .pd(1'b0),
        .en(by_rst_en),
        .hold(by_rst_hold),
        .ready(by_rst_ready)
    );

    // $isunknown of a concatenation reads 1 in Icarus 13 even when every bit is known, so the
    // outputs arrive as one vector
    task automatic check(input int index, input string name, input logic [2:0] outputs,
                         input logic [31:0] count);
        if (!checking[index])
            return;
        samples[index]++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output of the sequencer reset by %s at %0.3f ns: en %b hold %b ready %b",
                     name, $realtime, outputs[2], outputs[1], outputs[0]);
        end
        // the counter only has to be known once the release has passed the synchroniser
        if (outputs[2] === 1'b1)
            count_samples[index]++;
        if (outputs[2] === 1'b1 && $isunknown(count)) begin
            unknown_outputs++;
            $display("unknown count of the sequencer reset by %s at %0.3f ns: %b", name, $realtime, count);
        end
    endtask

    // on every change and on every edge of a 1 ns sampling clock
    always @(by_pd_en, by_pd_hold, by_pd_ready, by_pd.count)
        check(0, "pd", {by_pd_en, by_pd_hold, by_pd_ready}, by_pd.count);
    always @(by_rst_en, by_rst_hold, by_rst_ready, by_rst.count)
        check(1, "rst_n", {by_rst_en, by_rst_hold, by_rst_ready}, by_rst.count);
    always #1 begin
        check(0, "pd", {by_pd_en, by_pd_hold, by_pd_ready}, by_pd.count);
        check(1, "rst_n", {by_rst_en, by_rst_hold, by_rst_ready}, by_rst.count);
    end

    always @(posedge by_pd_ready) if (checking[0]) wakes[0]++;
    always @(posedge by_rst_ready) if (checking[1]) wakes[1]++;

    // reset edges after time 0, releases away from the clock's rising edges, a second reset mid-count
    initial begin
        #3 pd = 1'b1;
        #1 checking[0] = 1'b1;
        #3 rst_n = 1'b0;
        #1 checking[1] = 1'b1;
        #102 pd = 1'b0;
        #50 rst_n = 1'b1;
        #700 pd = 1'b1;
        #90 pd = 1'b0;
        #40 rst_n = 1'b0;
        #90 rst_n = 1'b1;
        #2000;

        $display("reset by pd: %0d samples, %0d with en high, %0d wakes", samples[0], count_samples[0], wakes[0]);
        $display("reset by rst_n: %0d samples, %0d with en high, %0d wakes", samples[1], count_samples[1], wakes[1]);
        if (samples[0] < 3000 || samples[1] < 3000 || count_samples[0] == 0 || count_samples[1] == 0)
            $fatal(1, "the checks did not run through every phase of the test");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
