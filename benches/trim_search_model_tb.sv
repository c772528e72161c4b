`timescale 1ns/1ps

// Self-checking bench of the trim search around the real-number model, one
// part (a model parameter set) a run. A second search with halved settle
// counts runs beside it on its own copy of the part.
module trim_search_model_tb;
  parameter PART = "part.txt";
  parameter int HALF4 = 250;
  parameter int HALF3 = 222;
  parameter int HALF2 = 185;
  parameter int HALF1 = 144;
  parameter int HALF0 = 112;

  localparam real VMID = 0.49;
  // The model's levels do not depend on the clock rate, so the converter
  // runs at 100 MHz here, which is five times quicker to simulate.
  localparam real PERIOD = 10.0;
  localparam real TRIM_PERIOD = 40.0;

  real  vin = VMID;
  real  temp = 27.0;
  real  vdd = 1.2;
  real  vddh = 3.3;
  logic clk = 1'b0;
  logic tck = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  int   failures = 0;

  // the part and its search
  logic [4:0] trim;
  logic [3:0] d;
  logic       done;
  logic [4:0] pins;

  quatiq_model #(.PARAMS(PART), .SEED(11)) part (
    .vin(vin), .clk(clk), .trim(pins), .vddh(vddh), .vdd(vdd), .temp(temp), .d(d)
  );
  trim_search search (.clk(~tck), .rst_n(rst_n), .start(start), .msb(d[3]), .trim(trim), .done(done));

  // the same part with halved settle counts
  logic [4:0] short_trim;
  logic [3:0] short_d;
  logic       short_done;
  logic [4:0] short_pins;

  quatiq_model #(.PARAMS(PART), .SEED(11)) short_part (
    .vin(vin), .clk(clk), .trim(short_pins), .vddh(vddh), .vdd(vdd), .temp(temp), .d(short_d)
  );
  trim_search #(.SETTLE4(HALF4), .SETTLE3(HALF3), .SETTLE2(HALF2), .SETTLE1(HALF1), .SETTLE0(HALF0)) short_search (
    .clk(~tck), .rst_n(rst_n), .start(start), .msb(short_d[3]), .trim(short_trim), .done(short_done)
  );

  // pins are low at power-up, until reset drives them
  assign pins = $isunknown(trim) ? 5'd0 : trim;
  assign short_pins = $isunknown(short_trim) ? 5'd0 : short_trim;

  initial begin
    #1.0;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  initial begin
    #1.0 tck = 1'b1;
    forever #(TRIM_PERIOD / 2.0) tck = ~tck;
  end

  // the bracketing code: the highest whose static T8 lies below VMID, else 0
  function automatic int bracket();
    int code;
    code = 0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (part.level_trip(8, part.rail_static(candidate)) < VMID) code = candidate;
    return code;
  endfunction

  function automatic real t8_at(input int code);
    return part.level_trip(8, part.rail_static(code));
  endfunction

  task automatic check(input string name, input logic passed);
    $display("check %s %s", name, passed ? "pass" : "fail");
    if (!passed) failures++;
  endtask

  task automatic wait_done(input string name);
    fork
      begin
        @(posedge done);
      end
      begin
        #200000.0;
        check({name, "_done_in_time"}, 1'b0);
      end
    join_any
    disable fork;
  endtask

  // the tester changes start a quarter period after the search's clock edge
  task automatic trim_clocks(input int count);
    repeat (count) @(negedge tck);
    #(TRIM_PERIOD / 4.0);
  endtask

  initial begin
    int expected, first_code, short_code;
    void'($value$plusargs("temp=%f", temp));
    #0.1;
    expected = bracket();
    $display("part %s at %.1f C: bracket %0d, T8 %.6f V there, %.6f V one code up", PART, temp, expected,
             t8_at(expected), expected < 31 ? t8_at(expected + 1) : 0.0);

    #2.0 rst_n = 1'b0;
    #2.0 rst_n = 1'b1;

    // the tester raises start and holds it
    #2.0 start = 1'b1;
    wait_done("first");
    first_code = trim;
    check("first_search_on_bracket", trim == 5'(expected));
    check("done_raised", done === 1'b1);
    trim_clocks(2);
    short_code = short_done ? int'(short_trim) : -1;
    $display("halved counts: code %0d", short_code);

    // held start: the result stays
    trim_clocks(100);
    check("held_start_keeps_code", trim == 5'(first_code));
    check("held_start_keeps_done", done === 1'b1);

    // a second start repeats the search
    start = 1'b0;
    trim_clocks(3);
    start = 1'b1;
    trim_clocks(2);
    check("second_start_clears_done", done === 1'b0);
    start = 1'b0;
    wait_done("second");
    check("second_search_repeats", trim == 5'(first_code));
    trim_clocks(2);
    $display("end of search bench, %0d failures", failures);
    $finish;
  end
endmodule
