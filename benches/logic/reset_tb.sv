// Reset bench of ord_ctrl (Icarus): every input at a known level, RST_B low with no clock edge, then released
// and clocked. Each output bit that reads X or Z at any sample is counted once; the count is printed as
// "unknown_outputs = N", followed by the names of the unknown bits.
`timescale 1ns / 1ps
module reset_tb;
  logic       LCLK = 1'b0, RST_B = 1'b1, STBY_REQ = 1'b0, BBQ = 1'b0, HARM = 1'b0;
  logic       REG_EN = 1'b0, REG_WE = 1'b0;
  logic [2:0] REG_ADDR = 3'd0;
  logic [7:0] REG_WDATA = 8'd0;
  wire  [7:0] REG_RDATA;
  wire  [1:0] BAND;
  wire  [4:0] SEL, K;
  wire  [4:0] IP;
  wire        HOLD, EN, LOCK, LOL, FAIL;
  wire  [9:0] STATUS;

  ord_ctrl dut (.*);

  // Every output bit in one vector, with its name.
  localparam int NBITS = 8 + 2 + 5 + 5 + 5 + 1 + 1 + 1 + 1 + 10 + 1;  // 40
  wire [NBITS-1:0] outs = {REG_RDATA, BAND, SEL, K, IP, HOLD, EN, LOCK, LOL, STATUS, FAIL};
  logic [NBITS-1:0] seen_unknown = '0;

  function automatic string bit_name(input int i);  // i = 0 is the vector's LSB (FAIL)
    if (i == 0) return "FAIL";
    if (i < 11) return $sformatf("STATUS[%0d]", i - 1);
    if (i == 11) return "LOL";
    if (i == 12) return "LOCK";
    if (i == 13) return "EN";
    if (i == 14) return "HOLD";
    if (i < 20) return $sformatf("IP[%0d]", i - 15);
    if (i < 25) return $sformatf("K[%0d]", i - 20);
    if (i < 30) return $sformatf("SEL[%0d]", i - 25);
    if (i < 32) return $sformatf("BAND[%0d]", i - 30);
    return $sformatf("REG_RDATA[%0d]", i - 32);
  endfunction

  task automatic sample();
    for (int i = 0; i < NBITS; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
  endtask

  int n;
  initial begin
    #1 RST_B = 1'b0;          // reset asserted, no clock edge (ord_div4 does not run in reset)
    #1 sample();
    #8 sample();
    RST_B = 1'b1;             // released; the first clock edge comes later, as from ord_div4
    #1 sample();
    repeat (8) begin
      #5 LCLK = 1'b1;
      #1 sample();
      #4 LCLK = 1'b0;
      #1 sample();
    end
    n = 0;
    for (int i = 0; i < NBITS; i++) if (seen_unknown[i]) n++;
    $display("unknown_outputs = %0d", n);
    for (int i = 0; i < NBITS; i++) if (seen_unknown[i]) $display("unknown bit: %s", bit_name(i));
    $display("reset bench: end");
    $finish;
  end
endmodule
