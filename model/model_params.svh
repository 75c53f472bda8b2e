// model_params.svh: the model's parameter reader, included inside each model block.
// The parameter file is plain text, one `name = value` a line; '#' starts a comment line,
// blank lines are skipped. Its path comes from the plusarg +model_params=PATH.
// No defaults: a missing path, file or name, or a line that is not `name = value`, ends the
// simulation with $fatal (exit status 1).
function automatic real model_param(input string name);
    string path, line, key;
    real   val, found_val;
    integer fd, n, found, lineno;
    begin
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params=PATH given (needed for '%0s')", name);
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: parameter file '%0s' cannot be opened", path);
        found = 0; found_val = 0.0; lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            lineno = lineno + 1;
            if (n > 0) begin
                key = ""; 
                n = $sscanf(line, "%s", key);
                if (n == 1 && key.len() > 0 && key.substr(0, 0) != "#") begin
                    n = $sscanf(line, "%s = %f", key, val);
                    if (n != 2)
                        $fatal(1, "model: %0s line %0d is not 'name = value': %0s", path, lineno, line);
                    if (key == name) begin found = found + 1; found_val = val; end
                end
            end
        end
        $fclose(fd);
        if (found == 0) $fatal(1, "model: parameter '%0s' missing from %0s", name, path);
        if (found > 1)  $fatal(1, "model: parameter '%0s' given %0d times in %0s", name, found, path);
        model_param = found_val;
    end
endfunction

// model_has: 1 when the file gives NAME (once), else 0; for tables whose entries are optional by
// design (the filter's AC anchor codes), never a default for a required figure. A file that
// cannot be opened or a garbled line still stops the run, as in model_param.
function automatic integer model_has(input string name);
    string path, line, key;
    real   val;
    integer fd, n, found, lineno;
    begin
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params=PATH given (needed for '%0s')", name);
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: parameter file '%0s' cannot be opened", path);
        found = 0; lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            lineno = lineno + 1;
            if (n > 0) begin
                key = "";
                n = $sscanf(line, "%s", key);
                if (n == 1 && key.len() > 0 && key.substr(0, 0) != "#") begin
                    n = $sscanf(line, "%s = %f", key, val);
                    if (n != 2)
                        $fatal(1, "model: %0s line %0d is not 'name = value': %0s", path, lineno, line);
                    if (key == name) found = found + 1;
                end
            end
        end
        $fclose(fd);
        if (found > 1)  $fatal(1, "model: parameter '%0s' given %0d times in %0s", name, found, path);
        model_has = found;
    end
endfunction
