// ord_ctrl: the logic of Ordith. Calibration (band and coarse search with VC held at mid-range, then a
// successive-approximation search of the fine code K on the bang-bang flop), lock and loss-of-lock detection with
// tracking of K, restart on the anti-harmonic flag, standby entry and exit with kept codes, and a register block.
//
// Clock and reset. LCLK is ord_div4's output, the reference divided by 4 (one logic cycle = four reference
// cycles: 20 ns at 200 MHz, 10 ns at 400 MHz). RST_B (low active) resets every register at once, with no clock
// edge needed: ord_div4 shares RST_B and does not run while it is low, and its first output edge comes two
// reference cycles after RST_B rises, so the release is clean. BBQ (ord_bbpd) and HARM (ord_ahd) change at the
// reference's falling edge, half a period away from the edges that make LCLK: they are sampled as synchronous
// inputs. REG_* are synchronous to LCLK. STBY_REQ is asynchronous (see Standby).
//
// Ports (the page of blocks and ports, section "The IP and its logic"):
//   BAND[1:0]  the line's band (B1 B0), 0 the fastest.   SEL[4:0]  one-hot tap select, SEL0 = tap 6 .. SEL4 = tap 10.
//   K[4:0]     fine code of ord_dsm (mean dither K/32; K = 16 aligns FB with REF at zero offset).
//   IP[4:0]    pump code c: Icp = (1 + c)/80 of four starving units' current (a stage inverter has eight).
//   HOLD       ties VCP and VC to the hold level, 3/8 VDD (called mid-range below).   EN  enables every analog
//              block (low in standby).
//   LOCK, LOL  lock flag; loss-of-lock flag (sticky).   FAIL  calibration found no candidate.
//   STATUS     {band[1:0], tap[2:0] as 0..4, K[4:0]}.
//   BBQ = 1 when the returned clock leads the reference (more delay is needed); HARM = 1 when the line spans
//   more than about 1.2 reference periods.
//
// Loop facts that set the counts (Loop design: pump current, filter and delay gain, sections 2 and 3): the analog
// loop is first order with gain a = Icp*Kd/C near 0.05 a reference cycle, so its time constant is 1/a = 20
// reference cycles, five logic cycles, and an error decays by (1 - a)^4 = 0.81 a logic cycle. The fine code's
// step is td/32 (at most 16 ps). The pump code is chosen per pair so that a stays near 0.05. ord_lpf's hold is to
// bring VC to mid-range within about 0.5 us (its design aim; not measured here).
//
// State machine (state code in brackets, as read in register 4):
//
//   reset --> INIT [0] --------> CMOVE [1] <--> CMEAS [2] --(no candidate)--> FAIL [10]
//   HOLD=1    INIT_HOLD cycles   next candidate  settle, sample BBQ, HARM   (or, once, the first pair's trial)
//                                                  | the first candidate that lags after a lead in its
//                                                  | down-set (shorter at any corner), HARM low
//                                                  v
//   FMOVE [11] (forced codes, or the trial) --> RELEASE [3] --> SAR [4] --> VERIFY [5] --(BBQ toggles)--> LOCK [6]
//                                            HOLD=0, settle   5 bits     track K                      track K
//   LOCK: a run of RUN_LOL equal BBQ samples sets LOL and restarts the search; HARM in RELEASE..LOCK restarts it,
//   and the pair is not taken again until a full restart. The MAX_RETRY-th restart with no lock between ends in FAIL.
//   STBY_REQ: any state but FAIL and MANUAL --> STBY [7] (EN=0, codes kept) --> WHOLD [8] (EN=1, HOLD=1; the
//   line swept once to the least-delay pair and back) --> WSETTLE [9] (HOLD=0) --> VERIFY --> LOCK.
//   Without kept codes (standby before a lock) the exit is INIT. MANUAL [12]: the forced codes drive the line.
//
// The coarse search. The 20 (band, tap) pairs are visited in the table's order (ord_ctrl_table.svh), with HOLD high
// so that VC sits at mid-range and the delay is the pair's own. FB - REF at the pins is t_fix + N*td; wrapped to a
// period, BBQ reads 1 (leads) for a total delay between half a period and a period past an edge, 0 (lags) from
// there to half a period past the next. A lag alone does not say on which side of that wrap a pair lies: below
// half a period (at 200 MHz the least-delay pairs lie there) or just past a period. What does not change with the
// corner is the line's structure: at one VC a pair's delay grows with its tap (more stages) and with its band
// (more switched load on every stage), so pair (b, n) is certainly shorter than (b', n') when b <= b' and n <= n'.
// A lag ends the search only after a lead at such a shorter pair (its down-set: same band or faster, same tap or
// earlier): that pair lay between half a period and a period, so this one, longer and lagging, lies past the
// period, and the loop closes by raising VC a little. The table's order need not hold at other corners (at fast
// transistors, 1.89 V, 125 C, six stages of band 1 are shorter than ten of band 0, against the tt order); it must
// only visit every pair after its down-set, which the order by delay at tt does and model/gen_table.py checks. The
// search ends at the first such lag, with HARM low in its samples and in those of every pair of its down-set read
// so far, and not barred by an earlier HARM restart: a shorter line that spans more than a period bars every longer
// one, since ord_ahd's samples, two stages apart, can alias on a slow band and read HARM low on a line of several
// periods. The pump code is the table's for that pair. (A pair just past a period always has one: the pair one tap shorter in
// its band lies at least 6/7 of its delay, and tap 6 of the next faster band at least 1/r of it, r the band's
// stage ratio, under 2: both past half a period.)
// No such pair. If the first pair lagged (HARM low), the lock may lie below every pair's delay at mid-range, where
// the loop has to raise VC from mid-range (at the slow corner at 400 MHz the lock needs tap 6 near band 0's fast
// end): the first pair is tried once with the loop closed (FMOVE, RELEASE, SAR, VERIFY). Its total delay lies
// past a period, so the phase detector pairs the returned edge with the next reference edge and the loop raises
// VC. If it does not lock, or the first pair did not lag, the search ends in FAIL (the returned clock is beyond
// the line's reach). A lock above every pair's delay at mid-range is out of the logic's reach: with every total
// delay under a period the detector pairs each returned edge with the reference edge before it and drives the
// line faster, not slower (a trial of the slowest pair with the loop closed, in a design run of bench logic at
// 200 MHz with the typical figures scaled towards the fast corner, stage delays x0.75 and fixed path x0.74, ran
// VC to the top rail). The line's slowest pair at VC mid-range must give the needed delay at every corner.
// The tap select moves one tap a logic cycle (ord_tmux5 retimes one tap step into the window where both taps are
// low); a pair is measured once the select has reached it.
//
// The fine search. HOLD low; after REL_SETTLE the SAR tests K's bits from the MSB: with the bit set, after
// BIT_SETTLE the majority of BIT_SAMPLES BBQ samples decides: leads (more delay needed, and a larger K delays FB:
// FB - REF = td*(K/32 - 1/2) at the pump's balance) keeps the bit, lags clears it. The analog loop aligns the
// detector's dithered input; the SAR moves that alignment until the bang-bang flop sees REF and FB meet, which
// trims the detector's and pump's offset of either sign (up to half a stage).
//
// Lock and revalidation. In VERIFY and LOCK, K is tracked: every TRK_PERIOD samples, a majority of leads adds 1, of
// lags takes 1 (a tie keeps it), so K sits on the code pair around the bang-bang flop's threshold and BBQ toggles
// in lock. VERIFY sets LOCK at the first BBQ change. A run of RUN_LOL equal samples means lost lock (the loop can
// no longer bring FB to REF, e.g. VC at a rail after a jump in the returned clock's phase, or K at a rail): in
// LOCK it sets LOL and restarts the search; in VERIFY it restarts without LOL (there was no lock to lose). With
// TRACK_OFF set (K frozen) the count is held at zero in LOCK, so LOL is not detected there: BBQ then rests at one
// value in a good lock whenever the frozen code's residue exceeds the loop's wander.
//
// Standby. EN = not STBY_REQ, at once and with no clock: the reference may stop as soon as STBY_REQ rises, and
// ord_div4 must run as soon as it falls. A flag set by STBY_REQ itself (asynchronous set; cleared by the clock
// once the synchronised request is low and the state machine has taken the standby in) remembers a standby that
// the clock did not see; it forces HOLD high and LOCK low at once, and after two synchronising flops it sends the
// state machine to STBY, keeping band, tap, K and IP. On exit: WHOLD holds VC at mid-range for WAKE_HOLD cycles
// (VC may have decayed for any time in standby); during its first half the line goes to the least-delay pair and
// back (one tap a cycle). The phase detector pairs each returned edge with a reference edge and keeps that pairing;
// after standby it pairs afresh at the first edges, with VC still decayed, and can come out a period off, which
// would pull the loop towards a lock one period longer. The pass through the least-delay pair sets the pairing as
// a cold search does. (With the typical figures the model's detector slips back by itself: the standby cases of
// bench logic, and a 1 s standby at 200 to 400 MHz in 10 MHz steps, relocked without the pass as well; it is
// kept for figures where the detector does not slip back.) Then WSETTLE (HOLD low, K
// kept, no tracking) and VERIFY. The relock takes about 4 (synchronisers) + WAKE_HOLD + WAKE_SETTLE + up to
// 2*TRK_PERIOD logic cycles, about 108 (2.2 us at 200 MHz; the specification's 4 us is 200 logic cycles),
// whatever the standby's length: bench logic measured 81 cycles (1.62 us) at 200 MHz after 1 us to 1 s.
//
// Counts (logic cycles unless said):
//   INIT_HOLD   = 48  HOLD after reset before the search: the divider's 0.5 us to mid-range is 50 cycles at 400 MHz
//                     and 25 at 200 MHz; VC starts from anywhere at power-up. (The coarse search adds its own time
//                     with HOLD still high.)
//   CO_SETTLE   = 2   after a pair is selected: the tap mux's retiming and ord_bbpd's and ord_ahd's registering
//                     take a reference cycle or two; VC is held, so nothing else moves.
//   CO_SAMPLES  = 4   BBQ samples a pair (majority, 3 of 4 for a lead), HARM any of them: with VC held the reading
//                     is static, the samples only guard against one reading taken on an edge.
//   REL_SETTLE  = 24  after HOLD falls: the error at release is at most the gap between neighbouring pairs (a few
//                     hundred ps); 24 cycles are 96 reference cycles, 4.8 time constants, leaving under 1%.
//   BIT_SETTLE  = 12  after each SAR step of 2^b codes: 48 reference cycles, 2.4 time constants (9% left of the
//                     step, under 1.5 codes at the MSB and under one code below it; tracking removes the rest).
//   BIT_SAMPLES = 8   BBQ samples a bit: 32 reference cycles, one whole period of the modulator's pattern, so the
//                     dither's ripple is averaged; a majority (5 of 8) keeps the bit.
//   TRK_PERIOD  = 16  samples a tracking decision: 64 reference cycles, 3.2 time constants, so each code step has
//                     settled before the next decision (a tracking loop slower than the analog one).
//   RUN_LOL     = 120 equal BBQ samples that mean lost lock. In lock BBQ changes within a few tracking decisions:
//                     bench logic saw runs of 16 to 27 samples in lock with the typical figures (tests/cases/
//                     params_tt.json, 2026-12-19). A jump that the analog loop follows gives a run while it
//                     settles: 25 samples for 150 ps at 200 MHz and 60 at 400 MHz (an earlier line, whose 400 MHz
//                     lock sat on band 0's flat top, gave 95). 120 keeps such a jump in lock and still sets LOL
//                     about 1.2 us (400 MHz) to 2.4 us (200 MHz) after a jump the line cannot follow.
//   WAKE_HOLD   = 48  HOLD at standby exit: as INIT_HOLD (VC from anywhere to mid-range).
//   WAKE_SETTLE = 24  as REL_SETTLE: VC from mid-range back to its lock value is at most one pair's gap.
//   MAX_RETRY   = 4   restarts without a lock before FAIL: a pair barred by HARM or a lost lock may need a new
//                     search; four in a row without a lock means the loop cannot hold one.
// Cold lock: INIT_HOLD + 20 pairs x (2 + 4 + tap steps) + 24 + 5 x 20 + VERIFY, about 360 cycles (7.2 us at
// 200 MHz; the specification's 20 us is 1000 logic cycles), plus about 150 when the first pair's trial is needed.
// Bench logic with the typical figures (2026-12-19): 6.50 us (325 cycles) at 200 MHz, 2.32 us (232 cycles) at
// 400 MHz, and 3.74 us (374 cycles) at 400 MHz when the lock needs the first pair's trial.
//
// Register block (REG_EN high: a read or, with REG_WE, a write at LCLK's edge; REG_RDATA is registered, valid
// the cycle after a read and held until the next read):
//   addr 0 CTRL     (r/w) bit0 RESTART (write 1: restart calibration from reset, clearing FAIL, LOL, the HARM
//                         record and the barred pairs; reads 0), bit1 MANUAL (1: BAND, SEL, K, IP follow the forced
//                         codes, HOLD follows bit2, LOCK low; clearing it restarts calibration), bit2 MAN_HOLD,
//                         bit3 START_FORCED (write 1: calibrate from the forced band, tap and pump code, skipping the
//                         coarse search; reads 0), bit4 TRACK_OFF (1: K is not tracked in VERIFY and LOCK),
//                         bit5 CLR_LOL (write 1: clear LOL; reads 0), bits 7:6 read 0.
//   addr 1 FORCE_BT (r/w) bits 4:3 band, bits 2:0 tap 0..4 (a larger value is taken as 4).
//   addr 2 FORCE_K  (r/w) bits 4:0.
//   addr 3 FORCE_IP (r/w) bits 4:0.
//   addr 4 STAT0    (r)   {LOCK, LOL, FAIL, HARM_SEEN (a HARM restart happened), state[3:0]}.
//   addr 5 STAT_BT  (r)   {3'b0, band[1:0], tap[2:0]}.
//   addr 6 STAT_K   (r)   {3'b0, K[4:0]}.
//   addr 7 STAT_IP  (r)   {restarts[2:0] (HARM, LOL and failed verifies since reset or RESTART, held at 7), IP[4:0]}.
//   Writes to addresses 4..7 are ignored.
//
// After reset: EN = not STBY_REQ, HOLD = 1, BAND, SEL and IP of the first pair, K = 16, LOCK = LOL = FAIL = 0,
// REG_RDATA = 0.

module ord_ctrl (
    input  logic       LCLK,
    input  logic       RST_B,
    input  logic       STBY_REQ,
    input  logic       BBQ,
    input  logic       HARM,
    input  logic       REG_EN,
    input  logic       REG_WE,
    input  logic [2:0] REG_ADDR,
    input  logic [7:0] REG_WDATA,
    output logic [7:0] REG_RDATA,
    output logic [1:0] BAND,
    output logic [4:0] SEL,
    output logic [4:0] K,
    output logic [4:0] IP,
    output logic       HOLD,
    output logic       EN,
    output logic       LOCK,
    output logic       LOL,
    output logic [9:0] STATUS,
    output logic       FAIL
);

  `include "ord_ctrl_table.svh"

  localparam int INIT_HOLD = 48;
  localparam int CO_SETTLE = 2;
  localparam int CO_SAMPLES = 4;
  localparam int REL_SETTLE = 24;
  localparam int BIT_SETTLE = 12;
  localparam int BIT_SAMPLES = 8;
  localparam int TRK_PERIOD = 16;
  localparam int RUN_LOL = 120;
  localparam int WAKE_HOLD = 48;
  localparam int WAKE_SETTLE = 24;
  localparam int MAX_RETRY = 4;

  localparam logic [4:0] K_MID = 5'd16;

  typedef enum logic [3:0] {
    S_INIT    = 4'd0,
    S_CMOVE   = 4'd1,
    S_CMEAS   = 4'd2,
    S_RELEASE = 4'd3,
    S_SAR     = 4'd4,
    S_VERIFY  = 4'd5,
    S_LOCK    = 4'd6,
    S_STBY    = 4'd7,
    S_WHOLD   = 4'd8,
    S_WSETTLE = 4'd9,
    S_FAIL    = 4'd10,
    S_FMOVE   = 4'd11,
    S_MANUAL  = 4'd12
  } state_t;

  // ---- state registers ----
  state_t      state_q, state_d;
  logic [6:0]  cnt_q, cnt_d;          // cycle counter within a state
  logic [4:0]  ci_q, ci_d;            // candidate index (table order)
  logic [19:0] led_q, led_d;          // the pairs that led in this search, bit 5*band + tap
  logic [19:0] hrm_q, hrm_d;          // the pairs read with HARM high in this search, bit 5*band + tap
  logic        look_q, look_d;        // the first pair lagged with HARM low in this search
  logic        tlo_q, tlo_d;          // the first pair was tried with the loop closed (since INIT or a lock)
  logic [1:0]  band_q, band_d;
  logic [2:0]  tap_q, tap_d;          // the select's position (0..4), stepped towards tapt
  logic [2:0]  tapt_q, tapt_d;        // the tap asked for
  logic [4:0]  k_q, k_d;
  logic [4:0]  ip_q, ip_d;
  logic        hold_q, hold_d;
  logic        lock_q, lock_d;
  logic        lol_q, lol_d;
  logic        fail_q, fail_d;
  logic        hseen_q, hseen_d;      // a HARM restart happened
  logic [19:0] bar_q, bar_d;          // pairs barred by a HARM restart
  logic [2:0]  bit_q, bit_d;          // SAR bit under test
  logic [3:0]  ones_q, ones_d;        // BBQ ones counted in a measurement
  logic        hany_q, hany_d;        // HARM seen in a coarse measurement
  logic [6:0]  run_q, run_d;          // length of the current run of equal BBQ samples
  logic        prev_q, prev_d;        // the previous BBQ sample
  logic        first_q, first_d;      // no previous sample yet in VERIFY
  logic [3:0]  tcnt_q, tcnt_d;        // tracking: samples in this decision
  logic [4:0]  tones_q, tones_d;      // tracking: ones in this decision
  logic        valid_q, valid_d;      // band, tap, K and IP are those of a lock
  logic [2:0]  retry_q, retry_d;      // restarts since the last lock
  logic [2:0]  nrst_q, nrst_d;        // restarts since reset or RESTART (held at 7)

  // ---- register block ----
  logic        manual_q, manhold_q, trkoff_q;
  logic [1:0]  fband_q;
  logic [2:0]  ftap_q;
  logic [4:0]  fk_q;
  logic [4:0]  fip_q;
  logic        restart_p_q, start_p_q, clrlol_p_q;   // one-cycle strobes from CTRL writes
  logic [7:0]  rdata_q;

  // ---- standby request: synchroniser and the flag that remembers it with no clock ----
  logic        req_s1_q, req_s2_q;
  logic        flag_q;
  logic        flg_s1_q, flg_s2_q;
  logic        stby_s;

  // ---------------------------------------------------------------------------------------------------------
  // Standby request
  // ---------------------------------------------------------------------------------------------------------
  always_ff @(posedge LCLK or negedge RST_B) begin
    if (!RST_B) begin
      req_s1_q <= 1'b0;
      req_s2_q <= 1'b0;
      flg_s1_q <= 1'b0;
      flg_s2_q <= 1'b0;
    end else begin
      req_s1_q <= STBY_REQ;
      req_s2_q <= req_s1_q;
      flg_s1_q <= flag_q;
      flg_s2_q <= flg_s1_q;
    end
  end

  // Set at once by STBY_REQ (the clock may already have stopped) or by reset: one asynchronous control, the OR of
  // two inputs. Cleared once the synchronised request is low and the state machine has taken the standby in
  // (STBY, or a state that handles a standby in place), so that LOCK cannot come back before the relock. After
  // reset it reads as a standby of no length: HOLD high, LOCK low, and INIT counts its hold from the flag's end.
  logic flag_set, stby_ack;
  assign flag_set = STBY_REQ | !RST_B;
  assign stby_ack = (state_q == S_STBY) || (state_q == S_INIT) || (state_q == S_FAIL) || (state_q == S_MANUAL);

  always_ff @(posedge LCLK or posedge flag_set) begin
    if (flag_set) flag_q <= 1'b1;
    else flag_q <= req_s2_q | (flag_q & !stby_ack);
  end

  assign stby_s = flg_s2_q;

  // ---------------------------------------------------------------------------------------------------------
  // Register block
  // ---------------------------------------------------------------------------------------------------------
  logic wr;
  assign wr = REG_EN && REG_WE;

  always_ff @(posedge LCLK or negedge RST_B) begin
    if (!RST_B) begin
      manual_q    <= 1'b0;
      manhold_q   <= 1'b0;
      trkoff_q    <= 1'b0;
      fband_q     <= 2'd0;
      ftap_q      <= 3'd0;
      fk_q        <= K_MID;
      fip_q       <= 5'd0;
      restart_p_q <= 1'b0;
      start_p_q   <= 1'b0;
      clrlol_p_q  <= 1'b0;
    end else begin
      restart_p_q <= wr && (REG_ADDR == 3'd0) && REG_WDATA[0];
      start_p_q   <= wr && (REG_ADDR == 3'd0) && REG_WDATA[3];
      clrlol_p_q  <= wr && (REG_ADDR == 3'd0) && REG_WDATA[5];
      if (wr) begin
        unique case (REG_ADDR)
          3'd0: begin
            manual_q  <= REG_WDATA[1];
            manhold_q <= REG_WDATA[2];
            trkoff_q  <= REG_WDATA[4];
          end
          3'd1: begin
            fband_q <= REG_WDATA[4:3];
            ftap_q  <= (REG_WDATA[2:0] > 3'd4) ? 3'd4 : REG_WDATA[2:0];
          end
          3'd2: fk_q <= REG_WDATA[4:0];
          3'd3: fip_q <= REG_WDATA[4:0];
          default: ;
        endcase
      end
    end
  end

  logic [7:0] rmux;
  always_comb begin
    unique case (REG_ADDR)
      3'd0: rmux = {3'b000, trkoff_q, 1'b0, manhold_q, manual_q, 1'b0};
      3'd1: rmux = {3'b000, fband_q, ftap_q};
      3'd2: rmux = {3'b000, fk_q};
      3'd3: rmux = {3'b000, fip_q};
      3'd4: rmux = {LOCK, lol_q, fail_q, hseen_q, state_q};
      3'd5: rmux = {3'b000, band_q, tap_q};
      3'd6: rmux = {3'b000, k_q};
      default: rmux = {nrst_q, ip_q};
    endcase
  end

  always_ff @(posedge LCLK or negedge RST_B) begin
    if (!RST_B) rdata_q <= 8'd0;
    else if (REG_EN && !REG_WE) rdata_q <= rmux;
  end

  // ---------------------------------------------------------------------------------------------------------
  // State machine: next state
  // ---------------------------------------------------------------------------------------------------------
  logic       run_same;      // this BBQ sample equals the previous one
  logic       toggled;       // BBQ changed
  logic [6:0] run_next;
  logic       run_lost;      // a run of RUN_LOL equal samples
  logic [4:0] tones_tot;
  logic [4:0] k_trk;         // K after this cycle's tracking decision
  logic [3:0] ones_tot;
  logic [4:0] k_sar;
  logic       co_lead;
  logic       bit_keep;
  logic       co_usable;     // the pair's reading may end the search: HARM low, not barred
  logic       below_led;     // a pair of the present one's down-set (band and tap each no larger) led
  logic       below_harm;    // a pair of its down-set read HARM high: its line, longer, spans a period too
  logic       do_search, do_init, do_restart, do_harm, do_fail, do_verify, do_trial;

  always_comb begin
    // Run length and tracking, used in VERIFY and LOCK.
    run_same = !first_q && (BBQ == prev_q);
    toggled  = !first_q && (BBQ != prev_q);
    run_next = run_same ? ((run_q == 7'(RUN_LOL)) ? run_q : run_q + 7'd1) : 7'd1;
    run_lost = (run_next >= 7'(RUN_LOL));
    tones_tot = tones_q + {4'd0, BBQ};
    k_trk = k_q;
    if (tcnt_q == 4'(TRK_PERIOD - 1) && !trkoff_q) begin
      if ((tones_tot > 5'(TRK_PERIOD / 2)) && (k_q != 5'd31)) k_trk = k_q + 5'd1;
      else if ((tones_tot < 5'(TRK_PERIOD / 2)) && (k_q != 5'd0)) k_trk = k_q - 5'd1;
    end
    // Measurements.
    ones_tot = ones_q + {3'd0, BBQ};
    co_lead  = ({ones_tot, 1'b0} > 5'(CO_SAMPLES));
    bit_keep = ({ones_tot, 1'b0} > 5'(BIT_SAMPLES));
    co_usable = !(hany_q | HARM) && !bar_q[ci_q];
    k_sar = k_q;
    if (!bit_keep) k_sar[bit_q] = 1'b0;
    if (bit_q != 3'd0) k_sar[bit_q - 3'd1] = 1'b1;
    // The down-set of the pair under test: every pair at most its band and at most its tap, certainly shorter at
    // any corner (the pair itself has not been recorded yet: each pair is read once a search). A HARM reading there
    // bars the pair too: its line from T0 to its tap is at least as long, so it spans more than a period as well,
    // even where ord_ahd's samples, two stages apart, alias (two stages near a period: at ss, 1.71 V, -40 C band 3
    // reads HARM low at 400 MHz with 2.7 periods from T0 to T6).
    below_led  = 1'b0;
    below_harm = 1'b0;
    for (int b = 0; b < 4; b++)
      for (int t = 0; t < 5; t++)
        if (b <= int'(band_q) && t <= int'(tap_q)) begin
          if (led_q[5 * b + t]) below_led = 1'b1;
          if (hrm_q[5 * b + t]) below_harm = 1'b1;
        end
    if (below_harm) co_usable = 1'b0;
  end

  always_comb begin
    state_d = state_q;
    cnt_d   = cnt_q;
    ci_d    = ci_q;
    led_d   = led_q;
    hrm_d   = hrm_q;
    look_d  = look_q;
    tlo_d   = tlo_q;
    band_d  = band_q;
    tapt_d  = tapt_q;
    k_d     = k_q;
    ip_d    = ip_q;
    hold_d  = hold_q;
    lock_d  = lock_q;
    lol_d   = lol_q;
    fail_d  = fail_q;
    hseen_d = hseen_q;
    bar_d   = bar_q;
    bit_d   = bit_q;
    ones_d  = ones_q;
    hany_d  = hany_q;
    run_d   = run_q;
    prev_d  = prev_q;
    first_d = first_q;
    tcnt_d  = tcnt_q;
    tones_d = tones_q;
    valid_d = valid_q;
    retry_d = retry_q;
    nrst_d  = nrst_q;
    do_search  = 1'b0;
    do_init    = 1'b0;
    do_restart = 1'b0;
    do_harm    = 1'b0;
    do_fail    = 1'b0;
    do_verify  = 1'b0;
    do_trial   = 1'b0;

    // The select steps one tap a cycle towards the tap asked for.
    tap_d = tap_q;
    if (tap_q < tapt_q) tap_d = tap_q + 3'd1;
    else if (tap_q > tapt_q) tap_d = tap_q - 3'd1;

    if (clrlol_p_q) lol_d = 1'b0;

    if (manual_q) begin
      state_d = S_MANUAL;
      band_d  = fband_q;
      tapt_d  = ftap_q;
      k_d     = fk_q;
      ip_d    = fip_q;
      hold_d  = manhold_q;
      lock_d  = 1'b0;
      valid_d = 1'b0;
    end else if (state_q == S_MANUAL || restart_p_q) begin
      do_init = 1'b1;
      fail_d  = 1'b0;
      lol_d   = 1'b0;
      hseen_d = 1'b0;
      bar_d   = 20'd0;
      nrst_d  = 3'd0;
    end else if (start_p_q) begin
      state_d = S_FMOVE;
      cnt_d   = 7'd0;
      band_d  = fband_q;
      tapt_d  = ftap_q;
      ip_d    = fip_q;
      k_d     = K_MID;
      ci_d    = cand_index(fband_q, ftap_q);
      hold_d  = 1'b1;
      lock_d  = 1'b0;
      valid_d = 1'b0;
      fail_d  = 1'b0;
      retry_d = 3'd0;
    end else if (stby_s && state_q != S_STBY && state_q != S_FAIL && state_q != S_INIT) begin
      state_d = S_STBY;
      hold_d  = 1'b1;
      lock_d  = 1'b0;
    end else begin
      unique case (state_q)
        S_INIT: begin
          cnt_d = cnt_q + 7'd1;
          if (stby_s) cnt_d = 7'd0;           // a standby (or the reset's flag) restarts the hold
          else if (cnt_q == 7'(INIT_HOLD - 1)) do_search = 1'b1;
        end

        S_CMOVE: begin
          if (tap_q == tapt_q) begin
            state_d = S_CMEAS;
            cnt_d   = 7'd0;
            ones_d  = 4'd0;
            hany_d  = 1'b0;
          end
        end

        S_CMEAS: begin
          cnt_d = cnt_q + 7'd1;
          if (cnt_q >= 7'(CO_SETTLE)) begin
            ones_d = ones_tot;
            hany_d = hany_q | HARM;
          end
          if (cnt_q == 7'(CO_SETTLE + CO_SAMPLES - 1)) begin
            if (co_lead) led_d[5 * band_q + tap_q] = 1'b1;
            if (hany_q | HARM) hrm_d[5 * band_q + tap_q] = 1'b1;
            if (!co_lead && co_usable && ci_q == 5'd0) look_d = 1'b1;
            if (!co_lead && below_led && co_usable) begin
              state_d = S_RELEASE;          // found: close the loop on this pair
              cnt_d   = 7'd0;
              hold_d  = 1'b0;
            end else if (ci_q == 5'(NCAND - 1)) begin
              // No crossing at mid-range. If the first pair lagged, the lock may lie just below its delay
              // (VC above mid-range): try it once with the loop closed. Else no pair reaches the returned clock.
              if (look_q && !tlo_q) begin
                tlo_d    = 1'b1;
                do_trial = 1'b1;
              end else begin
                do_fail = 1'b1;
              end
            end else begin
              ci_d    = ci_q + 5'd1;
              band_d  = cand_band(ci_q + 5'd1);
              tapt_d  = cand_tap(ci_q + 5'd1);
              ip_d    = cand_ip(ci_q + 5'd1);
              state_d = S_CMOVE;
            end
          end
        end

        S_FMOVE: begin
          if (tap_q == tapt_q) begin
            cnt_d = cnt_q + 7'd1;
            if (cnt_q == 7'(CO_SETTLE - 1)) begin
              state_d = S_RELEASE;
              cnt_d   = 7'd0;
              hold_d  = 1'b0;
            end
          end
        end

        S_RELEASE: begin
          cnt_d = cnt_q + 7'd1;
          if (HARM) do_harm = 1'b1;
          else if (cnt_q == 7'(REL_SETTLE - 1)) begin
            state_d = S_SAR;
            cnt_d   = 7'd0;
            bit_d   = 3'd4;
            k_d     = K_MID;
            ones_d  = 4'd0;
          end
        end

        S_SAR: begin
          cnt_d = cnt_q + 7'd1;
          if (HARM) do_harm = 1'b1;
          else begin
            if (cnt_q >= 7'(BIT_SETTLE)) ones_d = ones_tot;
            if (cnt_q == 7'(BIT_SETTLE + BIT_SAMPLES - 1)) begin
              k_d    = k_sar;
              cnt_d  = 7'd0;
              ones_d = 4'd0;
              if (bit_q == 3'd0) do_verify = 1'b1;
              else bit_d = bit_q - 3'd1;
            end
          end
        end

        S_VERIFY, S_LOCK: begin
          if (HARM) do_harm = 1'b1;
          else begin
            // TRACK_OFF holds the run count in LOCK at zero: with K frozen, BBQ may rest at one value in a good
            // lock (the residue of the last code step), so a run no longer means a lost lock.
            run_d   = (state_q == S_LOCK && trkoff_q) ? 7'd0 : run_next;
            prev_d  = BBQ;
            first_d = 1'b0;
            k_d     = k_trk;
            tcnt_d  = (tcnt_q == 4'(TRK_PERIOD - 1)) ? 4'd0 : tcnt_q + 4'd1;
            tones_d = (tcnt_q == 4'(TRK_PERIOD - 1)) ? 5'd0 : tones_tot;
            if (state_q == S_VERIFY) begin
              if (toggled) begin
                state_d = S_LOCK;
                lock_d  = 1'b1;
                valid_d = 1'b1;
                retry_d = 3'd0;
                tlo_d   = 1'b0;
              end else if (run_lost) begin
                do_restart = 1'b1;          // no lock found: search again
              end
            end else if (run_lost) begin
              lol_d      = 1'b1;            // lost lock
              do_restart = 1'b1;
            end
          end
        end

        S_STBY: begin
          hold_d = 1'b1;
          lock_d = 1'b0;
          if (!stby_s) begin
            if (valid_q) begin
              state_d = S_WHOLD;
              cnt_d   = 7'd0;
            end else begin
              do_init = 1'b1;
            end
          end
        end

        S_WHOLD: begin
          hold_d = 1'b1;
          if (cnt_q < 7'(WAKE_HOLD / 2)) begin
            band_d = cand_band(5'd0);
            tapt_d = cand_tap(5'd0);
          end else begin
            band_d = cand_band(ci_q);
            tapt_d = cand_tap(ci_q);
          end
          if (cnt_q != 7'(WAKE_HOLD - 1)) cnt_d = cnt_q + 7'd1;
          else if (tap_q == tapt_q && band_q == band_d) begin
            state_d = S_WSETTLE;
            cnt_d   = 7'd0;
            hold_d  = 1'b0;
          end
        end

        S_WSETTLE: begin
          cnt_d = cnt_q + 7'd1;
          if (HARM) do_harm = 1'b1;
          else if (cnt_q == 7'(WAKE_SETTLE - 1)) do_verify = 1'b1;
        end

        S_FAIL: begin
          hold_d = 1'b1;
          lock_d = 1'b0;
        end

        default: do_init = 1'b1;
      endcase
    end

    // A HARM restart bars the pair, then restarts like any other.
    if (do_harm) begin
      bar_d[ci_q] = 1'b1;
      hseen_d     = 1'b1;
      do_restart  = 1'b1;
    end
    if (do_restart) begin
      lock_d  = 1'b0;
      valid_d = 1'b0;
      nrst_d  = (nrst_q == 3'd7) ? nrst_q : nrst_q + 3'd1;
      if (retry_q == 3'(MAX_RETRY - 1)) do_fail = 1'b1;
      else begin
        retry_d   = retry_q + 3'd1;
        do_search = 1'b1;
      end
    end
    if (do_init) begin
      state_d = S_INIT;
      cnt_d   = 7'd0;
      retry_d = 3'd0;
      tlo_d   = 1'b0;
      do_search = 1'b0;
    end
    if (do_search || do_init) begin
      if (do_search) state_d = S_CMOVE;
      ci_d    = 5'd0;
      band_d  = cand_band(5'd0);
      tapt_d  = cand_tap(5'd0);
      ip_d    = cand_ip(5'd0);
      k_d     = K_MID;
      hold_d  = 1'b1;
      lock_d  = 1'b0;
      valid_d = 1'b0;
      led_d   = '0;
      hrm_d   = '0;
      look_d  = 1'b0;
    end
    if (do_trial) begin
      state_d = S_FMOVE;
      cnt_d   = 7'd0;
      ci_d    = 5'd0;
      band_d  = cand_band(5'd0);
      tapt_d  = cand_tap(5'd0);
      ip_d    = cand_ip(5'd0);
      k_d     = K_MID;
    end
    if (do_fail) begin
      state_d = S_FAIL;
      fail_d  = 1'b1;
      hold_d  = 1'b1;
      lock_d  = 1'b0;
      valid_d = 1'b0;
    end
    if (do_verify) begin
      state_d = S_VERIFY;
      run_d   = 7'd0;
      first_d = 1'b1;
      tcnt_d  = 4'd0;
      tones_d = 5'd0;
    end
  end

  // ---------------------------------------------------------------------------------------------------------
  // State machine: registers
  // ---------------------------------------------------------------------------------------------------------
  always_ff @(posedge LCLK or negedge RST_B) begin
    if (!RST_B) begin
      state_q <= S_INIT;
      cnt_q   <= 7'd0;
      ci_q    <= 5'd0;
      led_q   <= '0;
      hrm_q   <= '0;
      look_q  <= 1'b0;
      tlo_q   <= 1'b0;
      band_q  <= cand_band(5'd0);
      tap_q   <= cand_tap(5'd0);
      tapt_q  <= cand_tap(5'd0);
      k_q     <= K_MID;
      ip_q    <= cand_ip(5'd0);
      hold_q  <= 1'b1;
      lock_q  <= 1'b0;
      lol_q   <= 1'b0;
      fail_q  <= 1'b0;
      hseen_q <= 1'b0;
      bar_q   <= 20'd0;
      bit_q   <= 3'd4;
      ones_q  <= 4'd0;
      hany_q  <= 1'b0;
      run_q   <= 7'd0;
      prev_q  <= 1'b0;
      first_q <= 1'b1;
      tcnt_q  <= 4'd0;
      tones_q <= 5'd0;
      valid_q <= 1'b0;
      retry_q <= 3'd0;
      nrst_q  <= 3'd0;
    end else begin
      state_q <= state_d;
      cnt_q   <= cnt_d;
      ci_q    <= ci_d;
      led_q   <= led_d;
      hrm_q   <= hrm_d;
      look_q  <= look_d;
      tlo_q   <= tlo_d;
      band_q  <= band_d;
      tap_q   <= tap_d;
      tapt_q  <= tapt_d;
      k_q     <= k_d;
      ip_q    <= ip_d;
      hold_q  <= hold_d;
      lock_q  <= lock_d;
      lol_q   <= lol_d;
      fail_q  <= fail_d;
      hseen_q <= hseen_d;
      bar_q   <= bar_d;
      bit_q   <= bit_d;
      ones_q  <= ones_d;
      hany_q  <= hany_d;
      run_q   <= run_d;
      prev_q  <= prev_d;
      first_q <= first_d;
      tcnt_q  <= tcnt_d;
      tones_q <= tones_d;
      valid_q <= valid_d;
      retry_q <= retry_d;
      nrst_q  <= nrst_d;
    end
  end

  // ---------------------------------------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------------------------------------
  always_comb begin
    unique case (tap_q)
      3'd0: SEL = 5'b00001;
      3'd1: SEL = 5'b00010;
      3'd2: SEL = 5'b00100;
      3'd3: SEL = 5'b01000;
      default: SEL = 5'b10000;
    endcase
  end

  assign BAND      = band_q;
  assign K         = k_q;
  assign IP        = ip_q;
  assign EN        = !STBY_REQ;
  assign HOLD      = hold_q | flag_q;
  assign LOCK      = lock_q & !flag_q;
  assign LOL       = lol_q;
  assign FAIL      = fail_q;
  assign STATUS    = {band_q, tap_q, k_q};
  assign REG_RDATA = rdata_q;

endmodule
