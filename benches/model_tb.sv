`timescale 1ns/1ps

// Drives the real-number model with a slow ramp, a sine, or the trim search
// at VMID, and writes the word of every sampling edge with the input there.
module model_tb;
  parameter PARAMETER_FILE = "model_params.txt";
  localparam real PERIOD = 2.0;
  localparam real VMID = 0.49;

  string mode, out_name;
  int    trim_code = 16;
  real   temp = 27.0;
  real   vdd = 1.2;
  real   vddh = 3.3;
  real   first_edge = 1.0;

  real        vin = VMID;
  logic       clk = 1'b0;
  logic [4:0] trim;
  logic [4:0] tester_trim;
  logic [3:0] d;
  logic       searching = 1'b0;

  quatiq_model #(.PARAMS(PARAMETER_FILE)) dut (
    .vin(vin), .clk(clk), .trim(trim), .vddh(vddh), .vdd(vdd), .temp(temp), .d(d)
  );

  // trim search on the tester's 25 MHz clock, on its falling edge as in production
  localparam real TRIM_PERIOD = 40.0;
  logic       tck = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [4:0] search_trim;
  logic       done;

  trim_search search (.clk(~tck), .rst_n(rst_n), .start(start), .msb(d[3]), .trim(search_trim), .done(done));

  // the tester's pins are low at power-up, until the search's reset drives them
  assign trim = (searching && !$isunknown(search_trim)) ? search_trim : tester_trim;

  // converter clock, rising edges at first_edge + n PERIOD
  initial begin
    void'($value$plusargs("first_edge_ns=%f", first_edge));
    #(first_edge);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // the word of edge n is registered on edge n + 1 and read half a period later
  int  file;
  int  edges = 0;
  int  wanted = 0;
  real sampled [$];

  always @(posedge clk) begin
    sampled.push_back(vin);
    edges++;
  end

  always @(negedge clk) begin
    if (edges >= 2 && file != 0 && sampled.size() >= 2 && wanted > 0) begin
      $fwrite(file, "%0d %.7f %0d\n", edges - 2, sampled[0], d);
      void'(sampled.pop_front());
      wanted--;
      if (wanted == 0) begin
        $fclose(file);
        $finish;
      end
    end
  end

  // ramp: one input step a sample, low to high
  task automatic run_ramp();
    real low, high;
    int points;
    if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high) || !$value$plusargs("points=%d", points))
      $fatal(1, "model_tb: ramp needs +low, +high and +points");
    tester_trim = 5'(trim_code);
    wanted = points;
    vin = low;
    void'($value$plusargs("first_edge_ns=%f", first_edge));
    #(first_edge - PERIOD / 2.0);
    for (int n = 0; n <= points + 2; n++) begin
      vin = low + (high - low) * n / points;
      #(PERIOD);
    end
  endtask

  // sine from start_ns on, input updated every step_ps
  task automatic run_sine();
    real offset, amplitude, frequency, start, step, now;
    int points;
    // frequency in GHz, so that its product with the time in ns is in cycles
    if (!$value$plusargs("offset=%f", offset) || !$value$plusargs("amplitude=%f", amplitude)
        || !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("points=%d", points))
      $fatal(1, "model_tb: sine needs +offset, +amplitude, +frequency and +points");
    if (!$value$plusargs("start_ns=%f", start)) start = 10.0;
    if (!$value$plusargs("step_ps=%f", step)) step = 50.0;
    tester_trim = 5'(trim_code);
    vin = offset;
    // the first sample kept is the first edge after the sine starts
    #(start);
    wanted = points;
    edges = 0;
    sampled.delete();
    forever begin
      now = $realtime - start;
      vin = offset + amplitude * $sin(6.283185307179586 * frequency * now);
      #(step / 1000.0);
    end
  endtask

  // search at VMID from power-up, pins low until reset
  task automatic run_search();
    real limit;
    if (!$value$plusargs("limit_us=%f", limit)) limit = 200.0;
    searching = 1'b1;
    vin = VMID;
    fork
      forever begin
        #1.0 tck = 1'b1;
        forever #(TRIM_PERIOD / 2.0) tck = ~tck;
      end
      begin
        #2.0 rst_n = 1'b0;
        #2.0 rst_n = 1'b1;
        #2.0 start = 1'b1;
        #60.0 start = 1'b0;
      end
    join_none
    fork
      begin
        @(posedge done);
        #(2.0 * TRIM_PERIOD);
        $fwrite(file, "code %0d\ndone_ns %.1f\n", search_trim, $realtime);
      end
      begin
        #(limit * 1000.0);
        $fwrite(file, "timeout %.1f\n", limit);
      end
    join_any
    $fclose(file);
    $finish;
  endtask

  initial begin
    tester_trim = 5'd0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "model_tb: no +out");
    void'($value$plusargs("trim=%d", trim_code));
    void'($value$plusargs("temp=%f", temp));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vddh=%f", vddh));
    file = $fopen(out_name, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", out_name);
    if (mode != "search") $fwrite(file, "sample vin code\n");
    if (mode == "search") run_search();
    else if (mode == "ramp") run_ramp();
    else if (mode == "sine") run_sine();
    else $fatal(1, "model_tb: unknown mode %s", mode);
  end
endmodule
