// Logic bench of yards_cal against the model's decision sequences in tests/cases/logic
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD = 78.125;
    localparam real CHECK_AFTER = 0.5;
    localparam real INPUT_AFTER = 1.5;
    localparam int  RESET_CYCLES = 2;
    localparam int  REPORTS_PER_CASE = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] win = 2'd0;
    logic       bit_in = 1'b0;
    logic [5:0] trim;
    logic       res_en;
    logic       bs;
    logic       cal_done;

    integer checks = 0;
    integer failures = 0;
    integer cases_read = 0;
    string  failing = "";
    string  last_failing = "";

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

    // Case name from its path, without folder and .txt
    function automatic string case_name(input string path);
        int start = 0;
        int stop = path.len();
        for (int i = 0; i < path.len(); i++)
            if (path[i] == "/") start = i + 1;
        if (stop - start > 4 && path.substr(stop - 4, stop - 1) == ".txt")
            stop -= 4;
        return path.substr(start, stop - 1);
    endfunction

    function automatic string trimmed(input string text);
        int stop = text.len();
        while (stop > 0 && (text[stop - 1] == "\n" || text[stop - 1] == "\r" || text[stop - 1] == " "))
            stop--;
        if (stop == 0)
            return "";
        return text.substr(0, stop - 1);
    endfunction

    task automatic miss(input string name, input string what);
        failures++;
        $display("FAIL %s: %s", name, what);
        if (failing.len() == 0)
            failing = name;
        else if (name != last_failing)
            failing = {failing, " ", name};
        last_failing = name;
    endtask

    // One case file, from reset
    task automatic run_case(input string path);
        string  name, line, extra;
        integer file, fields, line_number, cycle, case_failures;
        integer level, win_value, bit_value, res_en_expected, cal_done_expected, bs_expected;
        real    rst_ns;
        logic [5:0] trim_expected;

        name = case_name(path);
        file = $fopen(path, "r");
        if (file == 0) begin
            miss(name, "cannot open the case file");
            return;
        end

        // Reset between cases
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #(CHECK_AFTER);

        line_number = 0;
        cycle = 0;
        case_failures = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line[0] == "#")
                continue;

            // RST_N may move only between the last check and the edge
            extra = "";
            fields = $sscanf(line, "%d %f %d %d %b %d %d %d %s", level, rst_ns, win_value, bit_value,
                             trim_expected, res_en_expected, cal_done_expected, bs_expected, extra);
            if (fields != 8 || level > 1 || level < 0 || win_value > 3 || win_value < 0
                    || bit_value > 1 || bit_value < 0 || $isunknown(trim_expected)
                    || res_en_expected > 1 || res_en_expected < 0 || cal_done_expected > 1
                    || cal_done_expected < 0 || bs_expected > 1 || bs_expected < 0
                    || rst_ns >= 0.0 || rst_ns <= CHECK_AFTER - PERIOD) begin
                miss(name, $sformatf("cannot parse line %0d, the rest of the case is skipped: %s",
                                     line_number, trimmed(line)));
                $fclose(file);
                return;
            end

            // BIT and WIN as the comparator moves them, RST_N where the line says
            fork
                #(INPUT_AFTER - CHECK_AFTER) begin
                    bit_in = bit_value[0];
                    win = win_value[1:0];
                end
                #(PERIOD + rst_ns - CHECK_AFTER) rst_n = level[0];
            join
            @(posedge clk);
            #(CHECK_AFTER);

            checks++;
            if (trim !== trim_expected || res_en !== res_en_expected[0]
                    || cal_done !== cal_done_expected[0] || bs !== bs_expected[0]) begin
                case_failures++;
                if (case_failures <= REPORTS_PER_CASE)
                    miss(name, $sformatf({"cycle %0d expected trim %b res_en %0d cal_done %0d bs %0d, ",
                                          "got trim %b res_en %b cal_done %b bs %b"},
                                         cycle, trim_expected, res_en_expected, cal_done_expected, bs_expected,
                                         trim, res_en, cal_done, bs));
                else
                    failures++;
            end
            cycle++;
        end
        $fclose(file);

        if (cycle == 0)
            miss(name, "the case holds no cycle");
        else
            cases_read++;
        if (case_failures > REPORTS_PER_CASE)
            $display("FAIL %s: %0d mismatches in all", name, case_failures);
    endtask

    initial begin
        string  list_path, path;
        integer list;

        if (!$value$plusargs("cases=%s", list_path)) begin
            miss("bench", "no +cases= list given");
        end else begin
            list = $fopen(list_path, "r");
            if (list == 0) begin
                miss("bench", {"cannot open the case list ", list_path});
            end else begin
                while ($fgets(path, list) != 0) begin
                    path = trimmed(path);
                    if (path.len() > 0)
                        run_case(path);
                end
                $fclose(list);
            end
        end

        // A run that read no case has checked nothing
        if (cases_read == 0)
            miss("bench", "no case was read");

        $display("cases read: %0d", cases_read);
        if (failing.len() > 0)
            $display("failing cases: %s", failing);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
