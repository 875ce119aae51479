string params_file;
real   gm1_s;
real   gm2_s;
real   string_g400;
real   string_g100;
real   gbw_hz;

function automatic real parameter_value(string key);
    int    file;
    int    found = 0;
    string line;
    string name;
    real   value;
    real   result = 0.0;
    file = $fopen(params_file, "r");
    if (file == 0)
        $fatal(1, "cannot open %s", params_file);
    while (!$feof(file)) begin
        line = "";
        void'($fgets(line, file));
        name = "";
        if ($sscanf(line, "%s = %f", name, value) == 2 && name == key) begin
            found++;
            result = value;
        end
    end
    $fclose(file);
    if (found != 1)
        $fatal(1, "%s has %0d lines for %s, one needed", params_file, found, key);
    return result;
endfunction

// The closed loop settles with one pole at 7/8 of the loop's unity-gain
// frequency, because both GM inputs are shorted for one clock in eight.
function automatic real loop_tau_ns(bit wide);
    real string_gain = wide ? string_g100 : string_g400;
    return 1.0e9 * (gm1_s / gm2_s) * string_gain / (2.0 * 3.14159265358979 * gbw_hz * 7.0 / 8.0);
endfunction

function automatic void read_loop_parameters();
    if (!$value$plusargs("model_params=%s", params_file))
        $fatal(1, "+model_params=FILE is missing");
    gm1_s = parameter_value("gm1_s");
    gm2_s = parameter_value("gm2_s");
    string_g400 = parameter_value("string_g400");
    string_g100 = parameter_value("string_g100");
    gbw_hz = parameter_value("gbw_hz");
endfunction
