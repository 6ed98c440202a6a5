// Model parameters

package model_parameters;

  real store[string];
  string source = "";

  // Split a line at blanks
  function automatic void words(string line, ref string found[$]);
    string word = "";
    found.delete();
    for (int k = 0; k <= line.len(); k++) begin
      byte character;
      character = (k < line.len()) ? line[k] : 8'h20;
      if (character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d) begin
        if (word.len() > 0) found.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
  endfunction

  // True when every character may belong to the number format
  function automatic bit numeric(string word, string allowed);
    for (int k = 0; k < word.len(); k++) begin
      bit known = 0;
      for (int j = 0; j < allowed.len(); j++) known |= word.getc(k) == allowed.getc(j);
      if (!known) return 0;
    end
    return word.len() > 0;
  endfunction

  // Read 'name index value' lines; # lines are comments
  function automatic void load(string path);
    int handle;
    int number;
    int index;
    real value;
    string line;
    string found[$];

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: no parameter file %s", path);
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      words(line, found);
      if (found.size() == 0 || found[0].substr(0, 0) == "#") continue;
      if (found.size() != 3 || !numeric(found[1], "0123456789") || !numeric(found[2], "0123456789.eE+-"))
        $fatal(1, "model: %s:%0d: unparsed line %s", path, number, line);
      void'($sscanf(found[1], "%d", index));
      void'($sscanf(found[2], "%f", value));
      if (value != value) $fatal(1, "model: %s:%0d: not a number", path, number);
      store[key(found[0], index)] = value;
    end
    $fclose(handle);
    if (store.size() == 0) $fatal(1, "model: %s holds no parameter", path);
    source = path;
  endfunction

  function automatic string key(string name, int index);
    return $sformatf("%s %0d", name, index);
  endfunction

  // Fetch one value; a missing one stops the run
  function automatic real value(string name, int index = 0);
    string entry = key(name, index);
    if (!store.exists(entry)) $fatal(1, "model: parameter %s[%0d] missing from %s", name, index, source);
    return store[entry];
  endfunction

  // Fetch a value that must be positive
  function automatic real positive(string name, int index = 0);
    real result = value(name, index);
    assert (result > 0.0) else $fatal(1, "model: parameter %s[%0d] = %g must be positive", name, index, result);
    return result;
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Share of the step a one-pole filter moves
  function automatic real pole_share(real pole_hz, real step_s);
    return 1.0 - $exp(-2.0 * 3.141592653589793 * pole_hz * step_s);
  endfunction

endpackage
