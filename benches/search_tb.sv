// Testbench of bench `search` (benches/search.py): the logic's own coarse search, rtl/ord_ctrl.sv as committed,
// on a table of the flags that the transistor readings give at each reference frequency of a sweep.
//
// The table (+table=FILE, read by $readmemb) holds one word {KEEP, HARM, BBQ} for every frequency point f and every
// (band, tap) pair, at index f*20 + band*5 + tap, tap 0..4 for taps 6..10. For each point the logic is reset (RST_B
// low for RESET_CYCLES cycles of LCLK, then released) and clocked with no register access and STBY_REQ low; BBQ
// and HARM follow the table at once from the logic's own BAND and SEL outputs (SEL one-hot, SEL0 = tap 6), as the
// line's readings would with VC held (the tap mux's retiming is the logic's CO_SETTLE, not the table's). Where KEEP
// is 1 the bang-bang flop keeps its last output (benches/search.py, bbq_rule): BBQ then stays at the value that the
// logic sampled at the last LCLK edge (0 after reset). The point
// ends when the state machine reaches RELEASE (3), from the coarse search's CMEAS (2): "found", or from FMOVE (11),
// the first pair's trial: "trial"; or FAIL (10): "fail"; or after MAX_CYCLES cycles: "none". One line a point:
//   search point INDEX OUTCOME BAND TAP CYCLES      (TAP as 6..10; CYCLES of LCLK since the release of RST_B)
// then "search_tb: end N". A table word that is unknown, or a SEL that is not one-hot while the search runs, stops
// the run with $fatal, so that the bench sees no line for the point.
`timescale 1ns / 1ps
module search_tb;
  parameter int NPOINTS = 801;        // the sweep's frequency points (benches/search.py writes as many)
  parameter int MAX_CYCLES = 3000;    // LCLK cycles a point may take: a cold search with the first pair's trial
                                      // reaches RELEASE in about 360 (rtl/ord_ctrl.sv, "Cold lock")
  localparam int NPAIRS = 20;
  localparam int RESET_CYCLES = 3;

  logic [2:0] table_mem[0:NPOINTS*NPAIRS-1];

  logic       LCLK = 1'b0, RST_B = 1'b0;
  wire  [7:0] REG_RDATA;
  wire  [1:0] BAND;
  wire  [4:0] SEL, K, IP;
  wire        HOLD, EN, LOCK, LOL, FAIL;
  wire  [9:0] STATUS;

  int point = 0;
  int tap;            // 0..4 from SEL, -1 when SEL is not one-hot
  logic [2:0] entry;  // {KEEP, HARM, BBQ} of the current point and pair
  logic bbq_last = 1'b0;  // BBQ as the logic sampled it at the last LCLK edge
  wire  bbq = entry[2] ? bbq_last : entry[0];

  always_comb begin
    unique case (SEL)
      5'b00001: tap = 0;
      5'b00010: tap = 1;
      5'b00100: tap = 2;
      5'b01000: tap = 3;
      5'b10000: tap = 4;
      default:  tap = -1;
    endcase
  end

  assign entry = (tap < 0) ? 3'bxxx : table_mem[point*NPAIRS + BAND*5 + tap];
  always @(posedge LCLK) bbq_last <= bbq;

  ord_ctrl dut (
      .LCLK(LCLK), .RST_B(RST_B), .STBY_REQ(1'b0), .BBQ(bbq), .HARM(entry[1]),
      .REG_EN(1'b0), .REG_WE(1'b0), .REG_ADDR(3'd0), .REG_WDATA(8'd0),
      .REG_RDATA(REG_RDATA), .BAND(BAND), .SEL(SEL), .K(K), .IP(IP), .HOLD(HOLD), .EN(EN),
      .LOCK(LOCK), .LOL(LOL), .STATUS(STATUS), .FAIL(FAIL));

  task automatic tick();
    #5 LCLK = 1'b1;
    #5 LCLK = 1'b0;
  endtask

  initial begin
    string path, outcome;
    int cycles, st, prev;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "search_tb: no +table=FILE");
    $readmemb(path, table_mem);
    for (int i = 0; i < NPOINTS * NPAIRS; i++)
      if ($isunknown(table_mem[i])) $fatal(1, "search_tb: table word %0d is unknown (file %s short?)", i, path);
    for (point = 0; point < NPOINTS; point++) begin
      RST_B = 1'b0;
      bbq_last = 1'b0;
      repeat (RESET_CYCLES) tick();
      bbq_last = 1'b0;
      #1 RST_B = 1'b1;
      prev = dut.state_q;
      outcome = "none";
      for (cycles = 1; cycles <= MAX_CYCLES; cycles++) begin
        tick();
        if (tap < 0) $fatal(1, "search_tb: point %0d: SEL = %b is not one-hot", point, SEL);
        st = dut.state_q;
        if (st == 3) begin
          if (prev == 2) outcome = "found";
          else if (prev == 11) outcome = "trial";
          else outcome = $sformatf("from%0d", prev);  // not expected: the bench reads it as a garbled line
          break;
        end
        if (st == 10) begin
          outcome = "fail";
          break;
        end
        prev = st;
      end
      if (cycles > MAX_CYCLES) cycles = MAX_CYCLES;
      $display("search point %0d %s %0d %0d %0d", point, outcome, BAND, tap + 6, cycles);
    end
    $display("search_tb: end %0d", NPOINTS);
    $finish;
  end
endmodule
