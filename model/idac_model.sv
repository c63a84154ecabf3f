module idac_model #(
  parameter string PARAMETERS = "idac_model.params"
) (
  input  logic [18:0] on,
  input  real         vout,
  output real         iout
);

  // line currents at the output voltage vref, output conductance of one on unit
  real line_current [19];
  real zero_current;
  real unit_conductance;
  real vref;

  // not a number stands for an unknown current
  localparam bit [63:0] UNKNOWN = 64'h7ff8_0000_0000_0000;

  // evaluated again once a parameter file is loaded, so a code applied at time 0 is not left at zero current
  event loaded;

  initial read_parameters(PARAMETERS);

  always @(on or vout or loaded) begin
    if ($isunknown(on)) begin
      $display("idac_model: unknown code input on = %b, output unknown", on);
      iout = $bitstoreal(UNKNOWN);
    end else begin
      iout = zero_current;
      for (int line = 0; line < 19; line++)
        if (on[line])
          iout += line_current[line] + units(line) * unit_conductance * (vout - vref);
    end
  end

  // units behind each line, bits 0 to 3 then the 15 segments
  function automatic int units(int line);
    return line < 4 ? 1 << line : 16;
  endfunction

  task automatic read_parameters(string path);
    int file;
    int fields;
    int index;
    string name;
    real value;
    bit [21:0] found;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "idac_model: cannot open %s", path);
    found = '0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f\n", name, value);
      if (fields != 2) begin
        if ($feof(file)) break;
        $fatal(1, "idac_model: unreadable line in %s", path);
      end
      if (name == "zero_current") begin
        zero_current = value;
        found[19] = 1;
      end else if (name == "unit_conductance") begin
        unit_conductance = value;
        found[20] = 1;
      end else if (name == "vref") begin
        vref = value;
        found[21] = 1;
      end else if ($sscanf(name, "line%d", index) == 1 && index >= 0 && index < 19) begin
        line_current[index] = value;
        found[index] = 1;
      end else
        $fatal(1, "idac_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (!(&found)) $fatal(1, "idac_model: %s lacks parameters, found %b", path, found);
    -> loaded;
  endtask

endmodule
