// ORTAB real-number model

module ortab_model (
    input  real        temp_c,
    input  real        vdd,
    input  logic [5:0] trim,
    input  logic [4:0] ptat,
    input  logic       cal,
    input  real        offset_mv,
    input  real        core_mv,
    output real        vref,
    output real        error_mv,
    output logic       cmp
);
    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real KELVIN = 273.15;
    localparam real T_REF = 27.0;
    localparam real D2_UNITS = 8.0;
    localparam real R1_UNITS = 25.0;
    localparam real R2_BASE_UNITS = 54.0;
    localparam int NAMES = 21;

    // Parameters, read from +ortab_params=PATH
    real i_ref;           // current of the DTMOST figures, A
    real vdd_nom;         // supply of the line figures, V
    real vd1_ref;         // V_D1 at i_ref and 27 C, V
    real vgap;            // effective gap of V_D1(i_ref, T), V
    real eta;             // curvature of V_D1(i_ref, T)
    real n1_ref;          // D1 ideality at 27 C
    real n1_tc;           // its slope, 1/K
    real q1;              // D1 curvature against ln I
    real n2_ref;          // D2 ideality at 27 C
    real n2_tc;           // its slope, 1/K
    real q2;              // D2 curvature against ln I
    real ndelta_ref;      // delta-V at i_ref over VT ln 8, 27 C
    real ndelta_tc;       // its slope, 1/K
    real r_unit;          // one rppd unit at 27 C, Ohm
    real r_tc1;           // its first-order TC, 1/K
    real r_tc2;           // its second-order TC, 1/K^2
    real step_mv;         // op-amp input error per trim code at 27 C and vdd_nom, mV (signed)
    real step_tc;         // its relative slope over temperature, 1/K
    real step_line;       // its relative slope over supply, 1/V
    real error_line;      // op-amp input error against supply, mV/V
    real core_line;       // Vref against supply apart from the error's share, mV/V

    bit loaded = 0;

    initial begin
        read_params();
        loaded = 1;
    end

    task automatic read_params();
        string path, line, name;
        int file, count, number;
        real value;
        bit [NAMES-1:0] found;
        if (!$value$plusargs("ortab_params=%s", path))
            $fatal(1, "ortab_model: no +ortab_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ortab_model: can't open %s", path);
        found = '0;
        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "ortab_model: %s:%0d: not a 'name value' line", path, number);
            if (name == "i_ref") begin i_ref = value; found[0] = 1; end
            else if (name == "vdd_nom") begin vdd_nom = value; found[1] = 1; end
            else if (name == "vd1_ref") begin vd1_ref = value; found[2] = 1; end
            else if (name == "vgap") begin vgap = value; found[3] = 1; end
            else if (name == "eta") begin eta = value; found[4] = 1; end
            else if (name == "n1_ref") begin n1_ref = value; found[5] = 1; end
            else if (name == "n1_tc") begin n1_tc = value; found[6] = 1; end
            else if (name == "n2_ref") begin n2_ref = value; found[7] = 1; end
            else if (name == "n2_tc") begin n2_tc = value; found[8] = 1; end
            else if (name == "ndelta_ref") begin ndelta_ref = value; found[9] = 1; end
            else if (name == "ndelta_tc") begin ndelta_tc = value; found[10] = 1; end
            else if (name == "r_unit") begin r_unit = value; found[11] = 1; end
            else if (name == "r_tc1") begin r_tc1 = value; found[12] = 1; end
            else if (name == "r_tc2") begin r_tc2 = value; found[13] = 1; end
            else if (name == "step_mv") begin step_mv = value; found[14] = 1; end
            else if (name == "step_tc") begin step_tc = value; found[15] = 1; end
            else if (name == "step_line") begin step_line = value; found[16] = 1; end
            else if (name == "error_line") begin error_line = value; found[17] = 1; end
            else if (name == "core_line") begin core_line = value; found[18] = 1; end
            else if (name == "q1") begin q1 = value; found[19] = 1; end
            else if (name == "q2") begin q2 = value; found[20] = 1; end
            else $fatal(1, "ortab_model: %s:%0d: unknown parameter %s", path, number, name);
        end
        $fclose(file);
        if (found != '1)
            $fatal(1, "ortab_model: %s lacks parameters (found mask %b)", path, found);
        if (i_ref <= 0.0 || r_unit <= 0.0 || n1_ref <= 0.0 || ndelta_ref <= 0.0)
            $fatal(1, "ortab_model: %s: i_ref, r_unit, n1_ref and ndelta_ref must be positive", path);
    endtask

    // Thermal voltage
    function automatic real thermal(real celsius);
        return BOLTZMANN_OVER_Q * (celsius + KELVIN);
    endfunction

    // V_D1 at i_ref: gap, slope through vd1_ref at 27 C, curvature eta
    function automatic real vd1_at_ref(real celsius);
        real ratio;
        ratio = (celsius + KELVIN) / (T_REF + KELVIN);
        return vgap * (1.0 - ratio) + vd1_ref * ratio - eta * thermal(celsius) * $ln(ratio);
    endfunction

    // V_D1 against ln I about i_ref: ideality and its curvature
    function automatic real vd1_shift(real celsius, real amps);
        real x;
        x = $ln(amps / i_ref);
        return thermal(celsius) * ((n1_ref + n1_tc * (celsius - T_REF)) * x + q1 * x * x);
    endfunction

    // The same for D2, whose 8 units share the current
    function automatic real vd2_shift(real celsius, real amps);
        real x;
        x = $ln(amps / i_ref);
        return thermal(celsius) * ((n2_ref + n2_tc * (celsius - T_REF)) * x + q2 * x * x);
    endfunction

    // Delta-V of D1 against D2 at a current
    function automatic real delta_v(real celsius, real amps);
        return (ndelta_ref + ndelta_tc * (celsius - T_REF)) * thermal(celsius) * $ln(D2_UNITS)
             + vd1_shift(celsius, amps) - vd2_shift(celsius, amps);
    endfunction

    // One rppd unit over temperature
    function automatic real unit_ohm(real celsius);
        real dt;
        dt = celsius - T_REF;
        return r_unit * (1.0 + r_tc1 * dt + r_tc2 * dt * dt);
    endfunction

    // Op-amp input error nb - na: offset, trim step and the half-LSB unit
    function automatic real input_error(real celsius, real supply, int code, bit in_cal, real offset);
        real step;
        step = step_mv * (1.0 + step_tc * (celsius - T_REF)) * (1.0 + step_line * (supply - vdd_nom));
        return offset + error_line * (supply - vdd_nom) + step * (code - 32) - (in_cal ? 0.5 * step : 0.0);
    endfunction

    // Core: I R1 = delta-V + error, Vref = V_D1 + I R2 at the tap
    function automatic real reference(real celsius, real supply, int tap, real error, real extra_mv);
        real amps, r1, vd1;
        r1 = R1_UNITS * unit_ohm(celsius);
        amps = delta_v(celsius, i_ref) / r1;
        repeat (30)
            amps = (delta_v(celsius, amps) + error * 1e-3) / r1;
        vd1 = vd1_at_ref(celsius) + vd1_shift(celsius, amps);
        return vd1 + (R2_BASE_UNITS + tap) * unit_ohm(celsius) * amps
             + (core_line * (supply - vdd_nom) + extra_mv) * 1e-3;
    endfunction

    // Outputs follow the inputs at once. In CAL the keeper holds the core, and its own offset is
    // left out, so Vref follows the error of RUN.
    always @(temp_c, vdd, trim, ptat, cal, offset_mv, core_mv, loaded) if (loaded) begin
        real run_error;
        run_error = input_error(temp_c, vdd, trim, 1'b0, offset_mv);
        error_mv = cal ? input_error(temp_c, vdd, trim, 1'b1, offset_mv) : run_error;
        vref = reference(temp_c, vdd, ptat, run_error, core_mv);
        cmp = cal && (step_mv * error_mv < 0.0);
    end
endmodule
