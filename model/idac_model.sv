module idac_model #(
  parameter string PARAMETERS = "idac_model.params"
) (
  input  logic [18:0] on,
  input  logic        lfp,
  input  real         vout,
  output real         iout
);

  localparam int AP = 0;
  localparam int LFP = 1;
  localparam int RANGES = 2;

  // per range: line currents at the output voltage vref, output conductance of one on unit
  real line_current [RANGES][19];
  real zero_current [RANGES];
  real unit_conductance [RANGES];
  real vref [RANGES];
  bit  complete [RANGES];
  string source;

  // not a number stands for an unknown current
  localparam bit [63:0] UNKNOWN = 64'h7ff8_0000_0000_0000;

  // evaluated again once a parameter file is loaded, so a code applied at time 0 is not left at zero current
  event loaded;

  int range;

  initial read_parameters(PARAMETERS);

  always @(on or lfp or vout or loaded) begin
    if ($isunknown(on)) begin
      $display("idac_model: unknown code input on = %b, output unknown", on);
      iout = $bitstoreal(UNKNOWN);
    end else if ($isunknown(lfp)) begin
      $display("idac_model: unknown range input lfp = %b, output unknown", lfp);
      iout = $bitstoreal(UNKNOWN);
    end else if (!complete[lfp]) begin
      $display("idac_model: no %s parameters in %s, output unknown", range_name(lfp), source);
      iout = $bitstoreal(UNKNOWN);
    end else begin
      range = lfp;
      iout = zero_current[range];
      for (int line = 0; line < 19; line++)
        if (on[line])
          iout += line_current[range][line] + units(line) * unit_conductance[range] * (vout - vref[range]);
    end
  end

  // units behind each line, bits 0 to 3 then the 15 segments
  function automatic int units(int line);
    return line < 4 ? 1 << line : 16;
  endfunction

  function automatic string range_name(int set);
    return set == LFP ? "LFP range" : "action-potential range";
  endfunction

  // the action-potential set has bare names, the LFP set the same names after lfp_
  task automatic read_parameters(string path);
    int file;
    int index;
    int set;
    string text;
    string key;
    string name;
    real value;
    bit [21:0] found [RANGES];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "idac_model: cannot open %s", path);
    found[AP] = '0;
    found[LFP] = '0;
    while ($fgets(text, file)) begin
      // blank lines and comments
      if ($sscanf(text, "%s", name) != 1 || name[0] == "#") continue;
      if ($sscanf(text, "%s %f", key, value) != 2) $fatal(1, "idac_model: unreadable line in %s", path);

      set = AP;
      name = key;
      if (key.len() > 4 && key.substr(0, 3) == "lfp_") begin
        set = LFP;
        name = key.substr(4, key.len() - 1);
      end
      if (name == "zero_current") begin
        zero_current[set] = value;
        found[set][19] = 1;
      end else if (name == "unit_conductance") begin
        unit_conductance[set] = value;
        found[set][20] = 1;
      end else if (name == "vref") begin
        vref[set] = value;
        found[set][21] = 1;
      end else if ($sscanf(name, "line%d", index) == 1 && index >= 0 && index < 19 && name == $sformatf("line%0d", index)) begin
        line_current[set][index] = value;
        found[set][index] = 1;
      end else
        $fatal(1, "idac_model: unknown parameter %s in %s", key, path);
    end
    $fclose(file);

    source = path;
    complete[AP] = &found[AP];
    complete[LFP] = &found[LFP];
    if (!complete[AP] && !complete[LFP])
      $fatal(1, "idac_model: %s lacks parameters, found %b of the action-potential range and %b of the LFP range",
             path, found[AP], found[LFP]);
    for (int other = AP; other < RANGES; other++)
      if (!complete[other])
        $display("idac_model: %s holds no complete %s set, found %b, so that range gives an unknown current",
                 path, range_name(other), found[other]);
    -> loaded;
  endtask

endmodule
