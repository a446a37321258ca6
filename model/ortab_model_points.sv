// ORTAB model at a list of points

module ortab_model_points;
    real temp_c, vdd, offset_mv, core_mv, vref, error_mv;
    logic [5:0] trim;
    logic [4:0] ptat;
    logic cal, cmp;
    int code, tap, mode, count, number, input_file, output_file;
    string input_path, output_path, line;

    ortab_model model (.*);

    // Read one point a line, write vref, error and cmp a line
    initial begin
        if (!$value$plusargs("points=%s", input_path) || !$value$plusargs("results=%s", output_path))
            $fatal(1, "ortab_model_points: give +points=PATH and +results=PATH");
        input_file = $fopen(input_path, "r");
        if (input_file == 0)
            $fatal(1, "ortab_model_points: can't open %s", input_path);
        output_file = $fopen(output_path, "w");
        number = 0;
        #1;
        while (!$feof(input_file)) begin
            line = "";
            if ($fgets(line, input_file) == 0)
                break;
            number++;
            if (line.len() < 2 || line[0] == "#")
                continue;
            count = $sscanf(line, "%f %f %d %d %d %f %f", temp_c, vdd, code, tap, mode, offset_mv, core_mv);
            if (count != 7 || code < 0 || code > 63 || tap < 0 || tap > 31)
                $fatal(1, "ortab_model_points: %s:%0d: expected temp vdd trim ptat cal offset core", input_path, number);
            trim = code;
            ptat = tap;
            cal = mode[0];
            #1;
            $fdisplay(output_file, "%.9e %.9e %0d", vref, error_mv, cmp);
        end
        $fclose(output_file);
        $display("ortab_model_points: %0d lines", number);
        $finish;
    end
endmodule
