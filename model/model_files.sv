// ----------------------------------------------------------------------------
// model_files.sv    readers of the model's parameter files
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

package model_files;

    // ------------------------------------------------------------------------
    // Text
    // ------------------------------------------------------------------------
    // Blanks and line ends are dropped by code, because this Icarus reads
    // "\r" in a string literal as a plain r.
    function automatic string squeezed(input string text);
        string kept;
        kept = "";
        for (int i = 0; i < text.len(); i++)
            if (text[i] != 8'h20 && text[i] != 8'h09 && text[i] != 8'h0a && text[i] != 8'h0d)
                kept = {kept, text.substr(i, i)};
        return kept;
    endfunction

    function automatic bit is_name(input string text);
        if (text.len() == 0)
            return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (!((text[i] >= "a" && text[i] <= "z") || (text[i] >= "0" && text[i] <= "9")
                    || text[i] == "_"))
                return 1'b0;
        return 1'b1;
    endfunction

    // A number with nothing after it
    function automatic bit is_number(input string text);
        string rest;
        real   value;
        if (text.len() == 0)
            return 1'b0;
        if (!((text[0] >= "0" && text[0] <= "9") || text[0] == "-" || text[0] == "+"
                || text[0] == "."))
            return 1'b0;
        return $sscanf(text, "%f%s", value, rest) == 1;
    endfunction

    // ------------------------------------------------------------------------
    // model_params.txt
    // ------------------------------------------------------------------------
    // Lines are "name = value" or comments from '#'. A missing file or key,
    // a key given twice and a line of any other form stop the run.
    function automatic real parameter_value(input string path, input string key);
        int    fd;
        int    line_number;
        int    found;
        int    split;
        string line;
        string text;
        string name;
        real   value;
        real   result;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_files: cannot open %s", path);
        found       = 0;
        line_number = 0;
        result      = 0.0;
        while ($fgets(line, fd) != 0) begin
            line_number = line_number + 1;
            text  = squeezed(line);
            split = -1;
            for (int i = 0; i < text.len(); i++)
                if (text[i] == "#") begin
                    if (i == 0)
                        text = "";
                    else
                        text = text.substr(0, i - 1);
                    break;
                end
            if (text.len() == 0)
                continue;
            for (int i = 0; i < text.len(); i++)
                if (text[i] == "=" && split < 0)
                    split = i;
            if (split <= 0 || split == text.len() - 1)
                $fatal(1, "model_files: %s line %0d is not name = value: %s", path,
                       line_number, line);
            name = text.substr(0, split - 1);
            text = text.substr(split + 1, text.len() - 1);
            if (!is_name(name) || !is_number(text) || $sscanf(text, "%f", value) != 1)
                $fatal(1, "model_files: %s line %0d is garbled: %s", path, line_number, line);
            if (name == key) begin
                found  = found + 1;
                result = value;
            end
        end
        $fclose(fd);
        if (found == 0)
            $fatal(1, "model_files: %s has no %s", path, key);
        if (found > 1)
            $fatal(1, "model_files: %s gives %s %0d times", path, key, found);
        return result;
    endfunction

endpackage
