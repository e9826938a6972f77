// tmctl reset test
`timescale 1ns/1ps

module tmctl_reset_tb;

    localparam int CYCLE_LIMIT = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       csn;
    logic       sck;
    logic       sdi;
    logic       tm_short;
    logic       atb_en;
    logic [1:0] atb_sel;

    tmctl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .csn      (csn),
        .sck      (sck),
        .sdi      (sdi),
        .tm_short (tm_short),
        .atb_en   (atb_en),
        .atb_sel  (atb_sel)
    );

    always #10 clk = !clk;

    // stop a run that never ends
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles >= CYCLE_LIMIT)
            $fatal(1, "timeout: no end after %0d clock cycles", CYCLE_LIMIT);
    end

    // collect output bits seen unknown from the first sample on
    logic [3:0] outputs;
    logic [3:0] unknown = 4'b0000;
    logic       watching = 1'b0;

    assign outputs = {tm_short, atb_en, atb_sel};

    always @(negedge clk) begin
        if (watching) begin
            for (int i = 0; i < 4; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
    end

    task automatic show(input string step);
        $display("%s: tm_short %b atb_en %b atb_sel %b", step, tm_short, atb_en, atb_sel);
    endtask

    initial begin
        rst_n = 1'bx;
        csn   = 1'bx;
        sck   = 1'bx;
        sdi   = 1'bx;
        repeat (3) @(posedge clk);

        // assert the reset between clock edges
        #3 rst_n = 1'b0;
        #1 watching = 1'b1;
        repeat (4) @(posedge clk);
        show("reset asserted, inputs unknown");

        // release it just after an edge
        #1 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        show("reset released, inputs unknown");

        // drive the idle levels
        #1 begin
            csn = 1'b1;
            sck = 1'b0;
            sdi = 1'b0;
        end
        repeat (10) @(posedge clk);
        show("inputs driven");

        @(negedge clk);
        $display("unknown output bits {tm_short, atb_en, atb_sel}: %b", unknown);
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
