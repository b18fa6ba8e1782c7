// Block parameters of the real-number model, read from params.json (+params=PATH) at time 0.
//
// The JSON tree is flattened into dotted keys: {"vco": {"bands": [{"band": 3}]}} gives
// "vco.bands.0.band" = 3, and every list also gets "<list>.length". Numbers land in value[],
// strings in text[]. A key that a block asks for and the file lacks stops the run, so no block
// ever runs on a default.

`timescale 1ps / 1fs

package rnm;

    real   value[string];
    string text[string];
    bit    loaded = 1'b0;

    function automatic string join_path(string parent, string child);
        return parent.len() == 0 ? child : {parent, ".", child};
    endfunction

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    function automatic bit is_number_char(byte c);
        return (c >= "0" && c <= "9") || c == "-" || c == "+" || c == "." || c == "e" || c == "E";
    endfunction

    function automatic string position(string keys[64], bit is_list[64], int index[64], int depth);
        string path;
        path = "";
        for (int level = 1; level <= depth; level++)
            path = join_path(path, is_list[level] ? $sformatf("%0d", index[level]) : keys[level]);
        return path;
    endfunction

    function automatic void load(string path);
        int    fd;
        string source, line;
        string keys[64];      // current key of each open object
        bit    have_key[64];
        bit    is_list[64];
        int    index[64];     // current item of each open list
        int    depth;
        int    at;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "params: cannot open %s", path);
        source = "";
        while ($fgets(line, fd) > 0) source = {source, line};
        $fclose(fd);

        depth = 0;
        at = 0;
        have_key[0] = 1'b1;
        is_list[0] = 1'b0;
        while (at < source.len()) begin
            byte c;
            bit  wants_key;
            c = source[at];
            wants_key = depth > 0 && !is_list[depth] && !have_key[depth];
            if (is_space(c) || c == ":") begin
                at++;
            end else if (c == "{" || c == "[") begin
                if (wants_key) $fatal(1, "params: %s: value without a key", path);
                depth++;
                if (depth >= 64) $fatal(1, "params: %s: nested too deep", path);
                is_list[depth] = (c == "[");
                index[depth] = 0;
                have_key[depth] = 1'b0;
                keys[depth] = "";
                at++;
            end else if (c == "}" || c == "]") begin
                if (depth == 0 || is_list[depth] != (c == "]")) $fatal(1, "params: %s: unbalanced %c", path, c);
                // an empty list has length 0, a list of n items has seen n-1 commas
                if (is_list[depth])
                    value[{position(keys, is_list, index, depth - 1), ".length"}] =
                        only_space_since_open(source, at) ? 0 : index[depth] + 1;
                depth--;
                have_key[depth] = 1'b0;
                at++;
            end else if (c == ",") begin
                if (is_list[depth]) index[depth]++;
                have_key[depth] = 1'b0;
                at++;
            end else if (c == "\"") begin
                int    stop;
                string word;
                stop = at + 1;
                while (stop < source.len() && source[stop] != "\"") stop++;
                if (stop >= source.len()) $fatal(1, "params: %s: unterminated string", path);
                word = stop > at + 1 ? source.substr(at + 1, stop - 1) : "";
                at = stop + 1;
                if (wants_key) begin
                    keys[depth] = word;
                    have_key[depth] = 1'b1;
                end else begin
                    text[position(keys, is_list, index, depth)] = word;
                end
            end else if (is_number_char(c)) begin
                int    stop;
                string word;
                stop = at;
                while (stop < source.len() && is_number_char(source[stop])) stop++;
                word = source.substr(at, stop - 1);
                if (wants_key) $fatal(1, "params: %s: number %s without a key", path, word);
                value[position(keys, is_list, index, depth)] = word.atoreal();
                at = stop;
            end else if (source.substr(at, at + 3) == "true" || source.substr(at, at + 3) == "null") begin
                if (wants_key) $fatal(1, "params: %s: value without a key", path);
                if (source.substr(at, at + 3) == "true") value[position(keys, is_list, index, depth)] = 1.0;
                at += 4;
            end else if (source.substr(at, at + 4) == "false") begin
                if (wants_key) $fatal(1, "params: %s: value without a key", path);
                value[position(keys, is_list, index, depth)] = 0.0;
                at += 5;
            end else begin
                $fatal(1, "params: %s: cannot read '%c' at character %0d", path, c, at);
            end
        end
        if (depth != 0) $fatal(1, "params: %s: %0d containers left open", path, depth);
        if (value.num() == 0) $fatal(1, "params: %s: no numbers", path);
        loaded = 1'b1;
    endfunction

    function automatic bit only_space_since_open(string source, int at);
        int back;
        back = at - 1;
        while (back >= 0 && is_space(source[back])) back--;
        return back >= 0 && source[back] == "[";
    endfunction

    // path from +params, read once
    function automatic void need();
        string path;
        if (loaded) return;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "params: no +params=PATH given");
        load(path);
    endfunction

    function automatic real get(string key);
        need();
        if (!value.exists(key)) $fatal(1, "params: missing key %s", key);
        return value[key];
    endfunction

    // a flag: 0 or 1, nothing else
    function automatic logic flag(string key);
        real number;
        number = get(key);
        if (number != 0.0 && number != 1.0) $fatal(1, "params: %s is %g, 0 or 1 needed", key, number);
        return number == 1.0;
    endfunction

    function automatic int length(string key);
        real count;
        count = get({key, ".length"});
        return int'(count);
    endfunction

    function automatic real item(string key, int place);
        return get($sformatf("%s.%0d", key, place));
    endfunction


    // time now in seconds; $realtime goes through a variable, because Verilator turns
    // $realtime * 1e-12 into whole time units
    function automatic real now();
        real picoseconds;
        picoseconds = $realtime;
        return picoseconds * 1e-12;
    endfunction

    // piecewise-linear curve through (xs, ys), extended along its end segments
    function automatic int segment(const ref real xs[], input real x);
        int last;
        last = xs.size() - 2;
        for (int k = 0; k < last; k++)
            if (x < xs[k + 1]) return k;
        return last;
    endfunction

    function automatic real curve(const ref real xs[], const ref real ys[], input real x);
        int k;
        k = segment(xs, x);
        return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]);
    endfunction

    function automatic real slope(const ref real xs[], const ref real ys[], input real x);
        int k;
        k = segment(xs, x);
        return (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]);
    endfunction

    // a list of numbers, at least two, strictly rising when asked
    function automatic void list(string key, output real values[], input bit rising = 1'b0);
        int count;
        count = length(key);
        if (count < 2) $fatal(1, "params: %s has %0d values, two or more needed", key, count);
        values = new[count];
        foreach (values[k]) begin
            values[k] = item(key, k);
            if (rising && k > 0 && values[k] <= values[k - 1]) $fatal(1, "params: %s does not rise at %0d", key, k);
        end
    endfunction

endpackage
