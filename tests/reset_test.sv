// Reset test of yards_cal: no output may be unknown once reset has been asserted
`timescale 1ns/1ps

module reset_test;

    localparam real PERIOD = 78.125;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [1:0] win = 2'bxx;
    logic       bit_in = 1'bx;
    logic [5:0] trim;
    logic       res_en;
    logic       bs;
    logic       cal_done;

    integer seed = 7;
    integer unknowns = 0;
    integer samples = 0;
    logic   checking = 1'b0;

    yards_cal dut (
        .CLK     (clk),
        .RST_N   (rst_n),
        .WIN     (win),
        .BIT     (bit_in),
        .TRIM    (trim),
        .RES_EN  (res_en),
        .BS      (bs),
        .CAL_DONE(cal_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Random decisions once reset is asserted, changed just after each rising
    // edge like the comparator's. Inputs are unknown before that, so only the
    // reset itself can clear the state.
    always @(posedge clk) if (checking) bit_in <= #1 $random(seed);

    // Output samples
    task automatic check(input string where);
        samples = samples + 1;
        if ((^{trim, res_en, bs, cal_done}) === 1'bx) begin
            unknowns = unknowns + 1;
            if (unknowns <= 5)
                $display("unknown output at %0t (%s): trim=%b res_en=%b bs=%b cal_done=%b",
                         $time, where, trim, res_en, bs, cal_done);
        end
    endtask

    always @(negedge clk) if (checking) check("mid-cycle");
    always @(posedge clk) if (checking) #2 check("after edge");

    initial begin
        // Power-up state, reset asserted between edges
        #(3.3 * PERIOD);
        rst_n = 1'b0;
        win = 2'b00;
        #1 check("reset asserted");
        checking = 1'b1;
        repeat (4) @(posedge clk);

        // First calibration, run to the end
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (32 + 6 * 16 + 8) @(posedge clk);
        if (!cal_done) begin
            $display("calibration did not finish");
            unknowns = unknowns + 1;
        end

        // Reset in the middle of a trial, then a longer window
        #(PERIOD / 5) rst_n = 1'b0;
        #1 check("reset during calibration");
        win = 2'($random(seed));
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (100) @(posedge clk);

        $display("unknowns = %0d", unknowns);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
