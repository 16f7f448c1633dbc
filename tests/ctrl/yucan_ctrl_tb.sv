// Self-checking testbench of yucan_ctrl against its own model of the band-change sequence.
`timescale 1ns / 1ps

module yucan_ctrl_tb;

  localparam int WAIT = 8;              // tail-off cycles before and after a flip
  localparam int HALF_PERIOD_NS = 5;    // 100 MHz
  localparam int RANDOM_CYCLES = 20000;
  localparam int HISTORY = 65536;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       band_request;
  logic [1:0] code_request;
  logic       qen_request;
  logic       band;
  logic [1:0] code;
  logic       qen;

  int failures = 0;

  yucan_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .band_request(band_request),
    .code_request(code_request),
    .qen_request(qen_request),
    .band(band),
    .code(code),
    .qen(qen)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  task automatic fail_at(input longint at_ns, input string what);
    failures++;
    $display("failure at %0d ns: %s", at_ns, what);
  endtask

  task automatic fail(input string what);
    fail_at($time, what);
  endtask

  // Icarus 13 takes $isunknown of a concatenation of nets as true inside an if, so the outputs go
  // through a variable first.
  function automatic bit unknown(input logic [3:0] outputs);
    return $isunknown(outputs);
  endfunction

  // REFERENCE MODEL
  // One count of 2 * WAIT edges covers a band change, and the band flips with half of it left.
  int         left = 0;
  logic       model_band;
  logic [1:0] model_code;
  logic       model_qen;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      left = 0;
      model_band = 1'b0;
      model_code = 2'b00;
      model_qen = 1'b0;
    end else begin
      if (left == 0 && band_request != model_band) left = 2 * WAIT;
      if (left > 0) begin
        model_qen = 1'b0;
        model_code = 2'b00;
        if (left == WAIT) model_band = ~model_band;
        left--;
      end else begin
        model_qen = qen_request;
        model_code = code_request;
      end
    end
  end

  // ENHANCEMENT WINDOW
  // QEN may be 1 in a cycle only if BAND holds one value from WAIT cycles before it to WAIT cycles after it.
  // The record restarts at every reset, because reset drops the tail and returns to WLAN at once.
  logic   band_history [HISTORY];
  logic   qen_history  [HISTORY];
  longint time_history [HISTORY];
  int     recorded = 0;
  int     checked = 0;

  task automatic check_window(input int last);
    int first;
    for (; checked <= last - WAIT || (last < 0 && checked < recorded); checked++) begin
      if (qen_history[checked] !== 1'b1) continue;
      first = (checked >= WAIT) ? checked - WAIT : 0;
      for (int index = first; index <= checked + WAIT && index < recorded; index++)
        if (band_history[index] !== band_history[checked]) begin
          fail_at(time_history[checked], $sformatf("QEN is 1 with BAND %b, and BAND is %b at %0d ns",
                                                   band_history[checked], band_history[index],
                                                   time_history[index]));
          break;
        end
    end
  endtask

  task automatic flush_window;
    check_window(-1);
    recorded = 0;
    checked = 0;
  endtask

  // CYCLE CHECKS
  always @(negedge clk) begin
    if (unknown({band, code, qen})) begin
      fail($sformatf("unknown output: band %b code %b qen %b", band, code, qen));
    end else if ({band, code, qen} !== {model_band, model_code, model_qen}) begin
      fail($sformatf("band %b code %b qen %b where the model has band %b code %b qen %b",
                     band, code, qen, model_band, model_code, model_qen));
    end

    if (!rst_n) begin
      flush_window();
    end else if (recorded < HISTORY) begin
      band_history[recorded] = band;
      qen_history[recorded] = qen;
      time_history[recorded] = $time;
      recorded++;
      check_window(recorded - 1);
    end else begin
      fail("window record full");
    end
  end

  // STIMULUS
  int seed = 1;

  function automatic int draw(input int range);
    return ($random(seed) & 32'h7fff_ffff) % range;
  endfunction

  // Requests change 2 ns after an edge, so each one is taken at the next edge.
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic request(input logic band_value, input logic [1:0] code_value, input logic qen_value);
    band_request = band_value;
    code_request = code_value;
    qen_request = qen_value;
  endtask

  task automatic expect_outputs(input logic band_value, input logic [1:0] code_value, input logic qen_value,
                                input string where);
    if ({band, code, qen} !== {band_value, code_value, qen_value})
      fail($sformatf("%s: band %b code %b qen %b, expected %b %b %b", where, band, code, qen,
                     band_value, code_value, qen_value));
  endtask

  task automatic settle_at(input logic band_value, input logic [1:0] code_value, input logic qen_value);
    request(band_value, code_value, qen_value);
    edges(4 * WAIT + 2);
    expect_outputs(band_value, code_value, qen_value, "steady state");
  endtask

  // DIRECTED CASES
  task automatic reset_test;
    // Requests stay unknown through the reset, so only the reset can define the outputs.
    request(1'bx, 2'bxx, 1'bx);
    #2 rst_n = 1'b0;
    #1;
    if (unknown({band, code, qen})) fail("unknown output right after reset");
    expect_outputs(1'b0, 2'b00, 1'b0, "during reset");
    repeat (3) begin
      @(negedge clk);
      #1 expect_outputs(1'b0, 2'b00, 1'b0, "during reset, clock running");
    end
    request(1'b0, 2'b00, 1'b0);
    @(negedge clk) rst_n = 1'b1;
    edges(1);
    if (unknown({band, code, qen})) fail("unknown output after reset");
    expect_outputs(1'b0, 2'b00, 1'b0, "first edge after reset");
  endtask

  task automatic enhanced_band_change;
    int flipped_at = 0;
    int restored_at = 0;
    settle_at(1'b0, 2'b11, 1'b1);
    band_request = 1'b1;
    for (int cycle = 1; cycle <= 2 * WAIT + 2; cycle++) begin
      edges(1);
      if (flipped_at == 0 && band === 1'b1) flipped_at = cycle;
      if (restored_at == 0 && qen === 1'b1) restored_at = cycle;
      if (cycle == 1) expect_outputs(1'b0, 2'b00, 1'b0, "edge after the band request");
    end
    if (flipped_at != WAIT + 1) fail($sformatf("BAND flipped at edge %0d, expected %0d", flipped_at, WAIT + 1));
    if (restored_at != 2 * WAIT + 1)
      fail($sformatf("QEN came back at edge %0d, expected %0d", restored_at, 2 * WAIT + 1));
    expect_outputs(1'b1, 2'b11, 1'b1, "after the band change");
  endtask

  task automatic code_change_without_band_change;
    settle_at(1'b1, 2'b01, 1'b1);
    code_request = 2'b10;
    edges(1);
    expect_outputs(1'b1, 2'b10, 1'b1, "edge after a code request");
    qen_request = 1'b0;
    edges(1);
    expect_outputs(1'b1, 2'b10, 1'b0, "edge after a QEN request");
    request(1'b1, 2'b11, 1'b1);
    edges(1);
    expect_outputs(1'b1, 2'b11, 1'b1, "edge after code and QEN requests");
  endtask

  task automatic back_to_back_band_requests;
    int flips = 0;
    logic last_band;
    settle_at(1'b0, 2'b10, 1'b1);
    last_band = band;
    band_request = 1'b1;
    for (int cycle = 1; cycle <= 6 * WAIT; cycle++) begin
      // The second request comes on the last edge of the first change.
      if (cycle == 2 * WAIT) band_request = 1'b0;
      edges(1);
      if (band !== last_band) flips++;
      last_band = band;
      if (cycle <= 4 * WAIT && qen !== 1'b0) fail("QEN came on between back-to-back band changes");
    end
    if (flips != 2) fail($sformatf("%0d BAND flips for two band requests", flips));
    expect_outputs(1'b0, 2'b10, 1'b1, "after back-to-back band changes");
  endtask

  task automatic request_during_wait;
    // A request withdrawn before the flip still completes its change, and a second change returns the band.
    settle_at(1'b1, 2'b01, 1'b1);
    band_request = 1'b0;
    edges(WAIT / 2);
    band_request = 1'b1;
    edges(WAIT);
    expect_outputs(1'b0, 2'b00, 1'b0, "after the flip of a withdrawn request");
    code_request = 2'b11;
    edges(3 * WAIT);
    expect_outputs(1'b1, 2'b11, 1'b1, "after a withdrawn band request");

    // A request that comes during the settling wait starts another change at its end.
    band_request = 1'b0;
    edges(WAIT + WAIT / 2);
    band_request = 1'b1;
    edges(WAIT);
    if (qen !== 1'b0) fail("QEN came on with a band request pending");
    edges(2 * WAIT);
    expect_outputs(1'b1, 2'b11, 1'b1, "after a band request during the settling wait");
  endtask

  task automatic reset_mid_sequence;
    settle_at(1'b1, 2'b11, 1'b1);
    band_request = 1'b0;
    edges(WAIT / 2);
    band_request = 1'b1;
    #2 rst_n = 1'b0;
    #1 expect_outputs(1'b0, 2'b00, 1'b0, "reset asserted during a band change");
    edges(2);
    expect_outputs(1'b0, 2'b00, 1'b0, "reset held during a band change");
    @(negedge clk) rst_n = 1'b1;
    edges(1);
    expect_outputs(1'b0, 2'b00, 1'b0, "first edge after a reset during a band change");
    edges(2 * WAIT + 1);
    expect_outputs(1'b1, 2'b11, 1'b1, "band change after a reset");
  endtask

  // RANDOM REQUESTS
  int band_changes = 0;
  int pending_changes = 0;

  task automatic random_requests;
    int quiet = 0;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(posedge clk);
      #(1 + draw(8));
      if (draw(32) == 0) begin
        if (left > 0) pending_changes++;
        band_request = ~band_request;
        band_changes++;
      end
      if (draw(6) == 0) code_request = 2'(draw(4));
      if (draw(8) == 0) qen_request = ~qen_request;
    end
  endtask

  // RUN
  initial begin
    reset_test();
    enhanced_band_change();
    code_change_without_band_change();
    back_to_back_band_requests();
    request_during_wait();
    reset_mid_sequence();
    random_requests();
    $display("random requests: %0d band requests, %0d of them during a change", band_changes, pending_changes);
    if (band_changes < 100 || pending_changes < 20)
      fail($sformatf("random requests made %0d band requests, %0d during a change", band_changes,
                     pending_changes));
    request(1'b0, 2'b00, 1'b0);
    edges(4 * WAIT + 2);
    flush_window();
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2 * HALF_PERIOD_NS * (RANDOM_CYCLES + 2000));
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
