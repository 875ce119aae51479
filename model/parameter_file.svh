// one "name = value" line a parameter; a missing file or a name missing or
// given twice stops the simulation
function automatic real parameter_from_file(input string file, input string key);
    integer fd, count, found;
    string line, name;
    real value, result;
    fd = $fopen(file, "r");
    if (fd == 0)
        $fatal(1, "cannot open %s", file);
    found = 0;
    result = 0.0;
    while (!$feof(fd)) begin
        line = "";
        count = $fgets(line, fd);
        name = "";
        count = $sscanf(line, "%s = %f", name, value);
        if (count == 2 && name == key) begin
            found = found + 1;
            result = value;
        end
    end
    $fclose(fd);
    if (found != 1)
        $fatal(1, "%s has %0d lines for %s, one needed", file, found, key);
    return result;
endfunction
