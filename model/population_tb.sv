// icarus cannot override a string parameter with another parameter, so the first file comes in as a macro
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "idac_model.params"
`endif

module population_tb;

  logic [7:0] code;
  logic [18:0] on;
  logic lfp;
  logic lfp_on;
  real vout;
  real iout;
  real voltage [256];
  bit [255:0] given;
  string samples;
  string voltages;
  string transfer;
  string path;
  int file;
  int list;
  int out;
  int fields;
  int index;
  int count;
  int range;
  real value;

  idac_decoder decoder (.code(code), .lfp(lfp), .on(on), .lfp_on(lfp_on));
  idac_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (.on(on), .lfp(lfp_on), .vout(vout), .iout(iout));

  initial begin
    if (!$value$plusargs("samples=%s", samples)) $fatal(1, "population_tb: no +samples=FILE");
    if (!$value$plusargs("voltages=%s", voltages)) $fatal(1, "population_tb: no +voltages=FILE");
    if (!$value$plusargs("transfer=%s", transfer)) $fatal(1, "population_tb: no +transfer=FILE");
    if (!$value$plusargs("lfp=%d", range) || range < 0 || range > 1) $fatal(1, "population_tb: no +lfp=0 or +lfp=1");
    lfp = range[0];

    // output voltage of every code
    file = $fopen(voltages, "r");
    if (file == 0) $fatal(1, "population_tb: cannot open %s", voltages);
    given = '0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %f\n", index, value);
      if (fields != 2) begin
        if ($feof(file)) break;
        $fatal(1, "population_tb: unreadable line in %s", voltages);
      end
      if (index < 0 || index > 255) $fatal(1, "population_tb: code %0d in %s", index, voltages);
      voltage[index] = value;
      given[index] = 1;
    end
    $fclose(file);
    if (!(&given)) $fatal(1, "population_tb: %s lacks codes", voltages);

    // one parameter file a sample, one line of 256 currents out
    list = $fopen(samples, "r");
    if (list == 0) $fatal(1, "population_tb: cannot open %s", samples);
    out = $fopen(transfer, "w");
    if (out == 0) $fatal(1, "population_tb: cannot write %s", transfer);
    count = 0;
    while ($fscanf(list, "%s\n", path) == 1) begin
      // the model recomputes on a change of code, and every sample starts from code 255 or unknown
      model.read_parameters(path);
      $fwrite(out, "%0d", count);
      for (int next = 0; next < 256; next++) begin
        code = next[7:0];
        vout = voltage[next];
        #1;
        $fwrite(out, " %.12e", iout);
      end
      $fwrite(out, "\n");
      count++;
    end
    $fclose(list);
    $fclose(out);
    $display("population_tb: %0d samples", count);
    $finish;
  end

endmodule
