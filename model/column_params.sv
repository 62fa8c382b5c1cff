// Reader of the column model's parameter file: one "name value" pair per line.
package column_params;

  function automatic real lookup(input string path, input string name);
    integer fd, code;
    string key;
    real value;
    bit found;
    found = 0;
    lookup = 0.0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "column_params: cannot open %s", path);
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%s %f\n", key, value);
      if (code == 2 && key == name) begin
        lookup = value;
        found = 1;
      end
    end
    $fclose(fd);
    if (!found) $fatal(1, "column_params: %s has no %s", path, name);
  endfunction

endpackage
