`timescale 1ns/1ps

module trim_search_reset_tb;
  localparam real PERIOD = 40.0;
  localparam int WATCHED = 40;
  localparam int RELEASES = 8;

  logic tester_clock = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [4:0] trim;
  logic done;
  int releases = 0;

  // the tester's clock is inverted at the search, which runs on its falling edge
  trim_search dut (.clk(~tester_clock), .rst_n(rst_n), .start(start), .msb(trim > 5'd19), .trim(trim), .done(done));

  initial begin
    #1 forever begin
      tester_clock = 1'b1;
      #(PERIOD / 2) tester_clock = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #1ms $fatal(1, "reset test did not reach its end");
  end

  function automatic int unknown_bits();
    int found = 0;
    foreach (trim[i])
      if (trim[i] === 1'bx || trim[i] === 1'bz) found++;
    if (done === 1'bx || done === 1'bz) found++;
    return found;
  endfunction

  // checks four times a clock, never on an edge
  task automatic watch(input string name);
    int checks = 0;
    int unknowns = 0;
    #0.5;
    repeat (4 * WATCHED) begin
      unknowns += unknown_bits();
      checks++;
      #(PERIOD / 4);
    end
    $display("release %s checks %0d unknowns %0d", name, checks, unknowns);
    releases++;
  endtask

  task automatic search_edges(input int count);
    repeat (count) @(negedge tester_clock);
  endtask

  // as the tester drives it, across two search edges
  task automatic pulse_start();
    @(posedge tester_clock) #5 start = 1'b1;
    @(posedge tester_clock);
    @(posedge tester_clock) #5 start = 1'b0;
  endtask

  task automatic assert_reset(input string name, input string expected);
    @(negedge tester_clock) #7;
    if (expected != "" && dut.state.name() != expected)
      $fatal(1, "reset %s: search in %s, not in %s", name, dut.state.name(), expected);
    $display("reset %s in state %s", name, dut.state.name());
    rst_n = 1'b0;
  endtask

  task automatic release_mid_cycle();
    search_edges(2);
    #13 rst_n = 1'b1;
  endtask

  initial begin
    // before the first clock, as the trim bench resets it
    #2.1 rst_n = 1'b0;
    #2.0 rst_n = 1'b1;
    fork
      watch("before_first_clock");
      begin
        #2.0 start = 1'b1;
        #60 start = 1'b0;
      end
    join

    // halfway through the first settle interval
    wait (dut.state == dut.SETTLE && dut.count == dut.SETTLE4 / 2);
    assert_reset("mid_settle", "SETTLE");
    release_mid_cycle();
    watch("mid_settle");

    // in the middle of the samples of bit 4
    pulse_start();
    wait (dut.state == dut.SAMPLE && dut.taken == 4'(dut.SAMPLES / 2));
    assert_reset("sampling", "SAMPLE");
    release_mid_cycle();
    watch("sampling");

    // once a whole search is done
    pulse_start();
    wait (done === 1'b1);
    search_edges(5);
    assert_reset("after_done", "FINISHED");
    release_mid_cycle();
    watch("after_done");

    // start high before reset and after its release
    @(posedge tester_clock) #5 start = 1'b1;
    search_edges(3);
    assert_reset("start_held", "SETTLE");
    release_mid_cycle();
    fork
      watch("start_held");
      begin
        search_edges(10);
        #25 start = 1'b0;
      end
    join

    // released 10 ps ahead of a search edge
    search_edges(20);
    assert_reset("before_edge", "SETTLE");
    search_edges(2);
    #(PERIOD - 0.01) rst_n = 1'b1;
    watch("before_edge");

    // released on a search edge
    pulse_start();
    search_edges(20);
    assert_reset("on_edge", "SETTLE");
    search_edges(3);
    rst_n = 1'b1;
    watch("on_edge");

    // released 10 ps after a search edge
    pulse_start();
    search_edges(20);
    assert_reset("after_edge", "SETTLE");
    search_edges(3);
    #0.01 rst_n = 1'b1;
    watch("after_edge");

    if (releases != RELEASES) $fatal(1, "%0d releases, not %0d", releases, RELEASES);
    $display("end of reset test, %0d releases", releases);
    $finish(0);
  end
endmodule
