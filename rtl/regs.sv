// APB3 registers of the Echlo logic.
//
// N, the standby request and the overrides are written on pclk; the top hands N and the overrides to the
// reference and feedback domains through hold registers and toggles, so each domain takes a whole word on one
// of its own edges. Status comes in through two-flop synchronisers, and the band and pump code through a hold
// register and toggle of their own, because an N write in lock changes the code. Read data and the slave error are
// registered in the setup phase, so no output follows the bus combinationally and every output is known
// after reset.

module regs (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  // Reserved bits of a write are dropped.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [21:0] n_word,          // {dither, n_int, frac}
  output logic        standby,
  output logic [11:0] override_word,   // {icode_en, icode, band_en, band}

  input  logic        locked,
  input  logic        lor,
  input  logic        cal_fail,
  input  logic        cal_valid,
  input  logic        parked,
  input  logic [9:0]  calibration      // {icode, band}, already in the pclk domain
);

  localparam logic [7:0] ADDRESS_N           = 8'h00;
  localparam logic [7:0] ADDRESS_CONTROL     = 8'h04;
  localparam logic [7:0] ADDRESS_OVERRIDE    = 8'h08;
  localparam logic [7:0] ADDRESS_STATUS      = 8'h0C;
  localparam logic [7:0] ADDRESS_CALIBRATION = 8'h10;

  // N = 26.0 with dither on after reset
  localparam logic [21:0] N_RESET = {1'b1, 1'b1, 20'd0};

  assign pready = 1'b1;

  // Status in
  logic [4:0] status;

  echlo_sync #(.WIDTH(5)) status_sync (
    .clk(pclk), .rst_n(rst_n), .d({parked, cal_valid, cal_fail, lor, locked}), .q(status)
  );

  // Writes
  logic setup, access;

  assign setup  = psel & ~penable;
  assign access = psel & penable;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      n_word        <= N_RESET;
      standby       <= 1'b0;
      override_word <= '0;
    end else if (access && pwrite) begin
      case (paddr)
        ADDRESS_N:        n_word        <= {pwdata[24], pwdata[20:0]};
        ADDRESS_CONTROL:  standby       <= pwdata[0];
        ADDRESS_OVERRIDE: override_word <= {pwdata[15], pwdata[12:8], pwdata[7], pwdata[4:0]};
        default: ;
      endcase
    end
  end

  // Reads and errors, registered in the setup phase
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata  <= '0;
      pslverr <= 1'b0;
      case (paddr)
        ADDRESS_N:           prdata <= {7'd0, n_word[21], 3'd0, n_word[20:0]};
        ADDRESS_CONTROL:     prdata <= {31'd0, standby};
        ADDRESS_OVERRIDE:    prdata <= {16'd0, override_word[11], 2'd0, override_word[10:6],
                                        override_word[5], 2'd0, override_word[4:0]};
        ADDRESS_STATUS:      begin
          prdata  <= {27'd0, status};
          pslverr <= pwrite;
        end
        ADDRESS_CALIBRATION: begin
          prdata  <= {19'd0, calibration[9:5], 3'd0, calibration[4:0]};
          pslverr <= pwrite;
        end
        default:             pslverr <= 1'b1;
      endcase
    end
  end

endmodule
