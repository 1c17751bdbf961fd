// Parameter file reader for the loop models

// Look up one parameter in the file named by +params=PATH; a missing file, line or value is fatal
function automatic real param(input string key);
  string path, line, name, text;
  integer file;
  int found, count;
  real value, result;
  if (!$value$plusargs("params=%s", path))
    $fatal(1, "loop model: no +params=PATH given");
  file = $fopen(path, "r");
  if (file == 0)
    $fatal(1, "loop model: cannot open parameter file %s", path);
  found = 0;
  result = 0.0;
  while (!$feof(file)) begin
    line = "";
    count = $fgets(line, file);
    if (line.len() == 0 || line[0] == "#")
      continue;
    count = $sscanf(line, "%s %s", name, text);
    if (count < 1)
      continue;
    if (name.len() > 0 && name[0] == "#")
      continue;
    if (count != 2 || $sscanf(text, "%f", value) != 1)
      $fatal(1, "loop model: unreadable line in %s: %s", path, line);
    if (name == key) begin
      found = 1;
      result = value;
    end
  end
  $fclose(file);
  if (!found)
    $fatal(1, "loop model: parameter %s missing from %s", key, path);
  return result;
endfunction
