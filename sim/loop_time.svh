string params_file;
real   gm1_s;
real   gm2_s;
real   string_g400;
real   string_g100;
real   gbw_hz;

`include "parameter_file.svh"

// The closed loop settles with one pole at 7/8 of the loop's unity-gain
// frequency, because both GM inputs are shorted for one clock in eight.
function automatic real loop_tau_ns(bit wide);
    real string_gain = wide ? string_g100 : string_g400;
    return 1.0e9 * (gm1_s / gm2_s) * string_gain / (2.0 * 3.14159265358979 * gbw_hz * 7.0 / 8.0);
endfunction

function automatic void read_loop_parameters();
    if (!$value$plusargs("model_params=%s", params_file))
        $fatal(1, "+model_params=FILE is missing");
    gm1_s = parameter_from_file(params_file, "gm1_s");
    gm2_s = parameter_from_file(params_file, "gm2_s");
    string_g400 = parameter_from_file(params_file, "string_g400");
    string_g100 = parameter_from_file(params_file, "string_g100");
    gbw_hz = parameter_from_file(params_file, "gbw_hz");
endfunction
