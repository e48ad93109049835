// Constants of the Echlo logic
// benches/logic/rules.py parses this file: every value is an integer expression of literals and of names
// defined above it, with only + - * / % << >> ( ), $clog2 and the casts int'() and longint'().

// Each module uses a few of these.
/* verilator lint_off UNUSEDPARAM */
package echlo_pkg;

  // Frequency plan
  localparam int REF_KHZ      = 100000;
  localparam int COUNT_DIVIDE = 8;        // cntclk = f_vco / 8
  localparam int N_BASE       = 25;       // N = N_BASE + n_int + frac / 2^FRAC_BITS
  localparam int FRAC_BITS    = 20;
  localparam int N_WIDTH      = FRAC_BITS + 5;

  // Start-up waits, in reference periods
  // The force reaches vcp through 2.3 to 4.1 kOhm of ladder and switch and C1 charges through R1 as well, a
  // time constant near 1.8 us, so vctrl needs several of them after the filter starts from 0 V or leaves a
  // lock point.
  localparam int BIAS_WAIT    = 64;
  localparam int VCO_WAIT     = 2048;     // oscillator start and vctrl forced up from 0 V
  localparam int FORCE_SETTLE = 1024;     // before a search that starts from a lock point, and each gain count
  localparam int RELEASE_WAIT = 1024;     // C1 back at vmid after the +0.2 V count, before the pump starts
  localparam int COUNT_GAP    = 4;        // after a band change, before its count

  // Band search
  localparam int BAND_BITS     = 5;
  localparam int BAND_MAX      = (1 << BAND_BITS) - 1;
  localparam int SEARCH_WINDOW = 256;
  localparam int COUNT_BITS    = 14;
  localparam int TARGET_FRAC   = 5;       // fraction bits of a target count
  localparam int TARGET_SHIFT  = FRAC_BITS - TARGET_FRAC - $clog2(SEARCH_WINDOW / COUNT_DIVIDE);
  localparam int TARGET_WIDTH  = N_WIDTH - TARGET_SHIFT;

  // Gain calibration
  // Three GAIN_WINDOW counts at the pump's force levels, vmid and vmid -+ one ladder step, give two secants in
  // counts a step. icode minimises |(ICP_OFFSET + icode) K - GAIN_TARGET / 2^GAIN_FRAC|, with K the secants
  // interpolated to the predicted lock point, which holds I_cp K_vco at DESIGN_ICP_UA * DESIGN_KVCO_MHZ with
  // I_cp = ICP_UNIT_NA * (ICP_OFFSET + icode).
  localparam int GAIN_WINDOW     = 2048;
  localparam int GAIN_SCALE      = GAIN_WINDOW / SEARCH_WINDOW;
  localparam int GAIN_STEP_MV    = 200;   // ladder step, vdd / 9 at 1.8 V
  localparam int RANGE_LOW_MV    = 550;   // control range 0.3 to 1.4 V about vmid = 0.85 V
  localparam int RANGE_HIGH_MV   = 550;
  localparam int ICP_UNIT_NA     = 3550;
  localparam int ICP_OFFSET      = 17;
  localparam int ICODE_BITS      = 5;
  localparam int ICODE_MAX       = (1 << ICODE_BITS) - 1;
  localparam int DESIGN_ICP_UA   = 133;
  localparam int DESIGN_KVCO_MHZ = 75;
  localparam int GAIN_FRAC       = 4;
  localparam longint GAIN_NUMERATOR =
    longint'(DESIGN_ICP_UA) * DESIGN_KVCO_MHZ * GAIN_WINDOW * GAIN_STEP_MV * 1000 * (1 << GAIN_FRAC);
  localparam longint GAIN_DENOMINATOR = longint'(ICP_UNIT_NA) * COUNT_DIVIDE * REF_KHZ;
  localparam int GAIN_TARGET = int'((GAIN_NUMERATOR + GAIN_DENOMINATOR / 2) / GAIN_DENOMINATOR);

  // W: an N write whose target lies further than this from the band's own f(vmid), read from the vmid gain
  // count, searches again. The limit is in 2^-TARGET_FRAC gain counts.
  localparam int RESEARCH_KHZ   = 12000;
  localparam int RESEARCH_LIMIT =
    (RESEARCH_KHZ * GAIN_WINDOW / COUNT_DIVIDE * (1 << TARGET_FRAC) + REF_KHZ / 2) / REF_KHZ;

  // Lock detection, in reference samples
  localparam int LOCK_SAMPLES      = 256;
  localparam int WAKE_LOCK_SAMPLES = 64;
  localparam int LOCK_TIMEOUT      = 16384;   // reference periods without lock before a new search

  // Loss of reference, in wdclk samples
  // The quiet threshold is taken from the ring's own period against the reference: the wdclk cycles of
  // LOR_CAL_CHANGES toggle changes, plus a margin of LOR_CAL_MARGIN, in whole reference periods, plus one.
  localparam int LOR_CAL_CHANGES    = 8;
  localparam int LOR_CAL_MARGIN     = 2;
  localparam int LOR_QUIET_DEFAULT  = 6;  // until the first calibration: never flags below 600 MHz
  localparam int LOR_RETURN_CHANGES = 4;

  // Standby and wake
  // One fb period is at least 22 VCO cycles, 11 fabric cycles, so one period of wait after the gate's own
  // synchroniser covers the 8 fabric cycles that the gate needs to close.
  localparam int GATE_WAIT_FB   = 1;
  localparam int PARK_LIMIT     = 16;     // fb cycles at most waiting for a small residue
  localparam int PARK_TOLERANCE = (1 << FRAC_BITS) / 8;
  localparam int WAKE_HOLD      = 12;     // reference periods with the dividers held, at least 100 ns

  // Lock lag: fb sits LAG_PERCENT of a reference period behind it in lock (the bleed), 0.12 N VCO cycles
  localparam int LAG_PERCENT = 12;
  localparam int LAG_SHIFT   = 16;
  localparam int LAG_NUMBER  = (LAG_PERCENT * (1 << LAG_SHIFT) + 50) / 100;

  // First count after a wake: FIRST_COUNT_BASE + n_int + round(residue + lag) VCO cycles
  // RELEASE_LATENCY is the VCO cycles from the releasing reference edge to the first fb edge beyond the first
  // count: 4 in the relock bench's restart deck (schematic), every release phase within half a cycle at tt
  // and at 125 C; at -40 C with slow or fast transistors the first fb edge can come four VCO cycles later,
  // because ph0 can skip its second pulse after the release, so a restart there can be four VCO cycles off.
  localparam int RELEASE_LATENCY  = 4;
  localparam int FIRST_COUNT_BASE = N_BASE - RELEASE_LATENCY;
  localparam int FIRST_COUNT_MIN  = 1;
  localparam int FIRST_COUNT_MAX  = 32;

endpackage
/* verilator lint_on UNUSEDPARAM */
