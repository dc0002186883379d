// ---------------------------------------------------------------------------
// sca_seq.sv    capture and readout sequencer of the recorder
// ---------------------------------------------------------------------------

module sca_seq #(
  parameter int CHANNELS = 4
) (
  input  logic        CLK,
  input  logic        RSTN,
  input  logic        PD,
  input  logic        TRIG,
  input  logic        READ,
  input  logic        TEST,
  output logic [31:0] SEL,
  output logic        CAP,
  output logic [3:0]  RDW,
  output logic [3:0]  RST,
  output logic        TRK,
  output logic        TST,
  output logic        RDO,
  output logic        CLR,
  output logic [3:0]  M,
  output logic        VALID,
  output logic        BUSY,
  output logic        HOLD
);

  // -------------------------------------------------------------------------
  // Timing constants (CLK periods)
  // -------------------------------------------------------------------------

  // In capture the count is k + 1 from R(k) to R(k + 1). In readout it is
  // {cell, period}, with 2 * CHANNELS periods to a cell, so CHANNELS must be
  // 1, 2 or 4.
  localparam int         PERIOD_BITS  = $clog2(2 * CHANNELS);
  localparam logic [9:0] CAPTURE_END  = 10'd17;                     // count at F(16)
  localparam logic [9:0] CAPTURE_LAST = 10'd21;                     // count at F(20)
  localparam logic [9:0] READ_LAST    = 10'd32 << PERIOD_BITS;      // cell 32, period 0

  // CLR rises one period after SEL goes high, because the select latches
  // must take the all-high SEL while the write gate is still open. It is
  // held for 14 periods (700 ns at 20 MHz), twice what the array needs to
  // settle within 1 mV at the slowest corner.
  localparam logic [9:0] CLR_RISE     = 10'd1;
  localparam logic [9:0] CLR_FALL     = 10'd15;
  localparam logic [9:0] CLEAR_ARM    = 10'd16;

  typedef enum logic [2:0] {
    IDLE,
    CLEARING,
    ARMED,
    CAPTURING,
    HOLDING,
    READING
  } state_t;

  // -------------------------------------------------------------------------
  // Reset synchroniser
  // -------------------------------------------------------------------------

  logic       reset_async_n;
  logic [1:0] reset_sync;
  logic       reset_n;

  assign reset_async_n = RSTN & ~PD;

  always_ff @(posedge CLK or negedge reset_async_n)
    if (!reset_async_n) reset_sync <= 2'b00;
    else                reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // -------------------------------------------------------------------------
  // Input synchronisers
  // -------------------------------------------------------------------------

  // Bit 2 of trig_sync and read_sync keeps the previous value for edge
  // detection.
  logic [2:0] trig_sync;
  logic [2:0] read_sync;
  logic [1:0] test_sync;
  logic       trig_rise;
  logic       read_rise;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      trig_sync <= '0;
      read_sync <= '0;
      test_sync <= '0;
    end else begin
      trig_sync <= {trig_sync[1:0], TRIG};
      read_sync <= {read_sync[1:0], READ};
      test_sync <= {test_sync[0], TEST};
    end

  assign trig_rise = trig_sync[1] & ~trig_sync[2];
  assign read_rise = read_sync[1] & ~read_sync[2];
  assign TST       = test_sync[1];

  // -------------------------------------------------------------------------
  // Output registers on both edges
  // -------------------------------------------------------------------------

  // SEL, TRK, RDO and the read window change on rising and on falling
  // edges. Each is the XOR of a rising-edge flop and a falling-edge flop, so
  // only one input of the gate moves at any clock edge and the output cannot
  // glitch. Every other output is a flop of one edge. An asserted reset can
  // clear both flops of a pair at once, so a pair may glitch only then.
  //
  // RST is the complement of the read window, so every channel releases its
  // reset and opens its read window on the same edge. The channel delays
  // RDW before it meets CLR, which orders the two.
  logic [31:0] sel_rise;
  logic [31:0] sel_fall;
  logic        window_rise;
  logic        window_fall;
  logic        read_window;
  logic        trk_rise;
  logic        trk_fall;
  logic        rdo_rise;
  logic        rdo_fall;

  assign SEL         = sel_rise ^ sel_fall;
  assign read_window = window_rise ^ window_fall;
  assign TRK         = trk_rise ^ trk_fall;
  assign RDO         = rdo_rise ^ rdo_fall;
  assign RDW         = {4{read_window}};
  assign RST         = {4{~read_window}};

  // -------------------------------------------------------------------------
  // State machine (rising edges)
  // -------------------------------------------------------------------------

  // CAP rises at the fifth edge after the rising edge that first samples
  // TRIG high. READ takes the same path: the state moves to READING on the
  // second rising edge after the one that first samples READ high, and the
  // falling edge after that is readout step 1 of cell 0 and drops HOLD. A
  // READ edge that comes after HOLD rises but before HOLDING waits in
  // read_pending.
  state_t     state;
  state_t     state_next;
  logic [9:0] count;
  logic [9:0] count_next;
  logic       read_pending;

  always_comb begin
    state_next = state;
    count_next = count + 10'd1;

    unique case (state)
      IDLE: begin
        state_next = CLEARING;
        count_next = '0;
      end

      CLEARING:
        if (count_next == CLEAR_ARM) begin
          state_next = ARMED;
          count_next = '0;
        end

      ARMED: begin
        count_next = '0;
        if (trig_rise) state_next = CAPTURING;
      end

      CAPTURING:
        if (count == CAPTURE_LAST) begin
          state_next = HOLDING;
          count_next = '0;
        end

      HOLDING: begin
        count_next = '0;
        if (read_pending || (HOLD && read_rise)) state_next = READING;
      end

      READING:
        if (count == READ_LAST) begin
          state_next = CLEARING;
          count_next = '0;
        end

      default: begin
        state_next = IDLE;
        count_next = '0;
      end
    endcase
  end

  // -------------------------------------------------------------------------
  // Rising-edge outputs
  // -------------------------------------------------------------------------

  logic [PERIOD_BITS-1:0] read_period_next;
  logic [31:0]            sel_at_rise;
  logic                   window_at_rise;
  logic                   trk_at_rise;
  logic                   rdo_at_rise;
  logic                   clr_at_rise;
  logic                   busy_at_rise;

  assign read_period_next = count_next[PERIOD_BITS-1:0];

  always_comb begin
    sel_at_rise    = SEL;
    window_at_rise = read_window;
    trk_at_rise    = TRK;
    rdo_at_rise    = RDO;
    clr_at_rise    = CLR;
    busy_at_rise   = BUSY;

    // clear
    if (state_next == CLEARING) begin
      if (count_next == '0) begin
        sel_at_rise    = '1;
        window_at_rise = 1'b0;
        trk_at_rise    = 1'b0;
        rdo_at_rise    = 1'b0;
        clr_at_rise    = 1'b0;
        busy_at_rise   = 1'b0;
      end
      if (count_next == CLR_RISE) begin
        rdo_at_rise = 1'b1;
        clr_at_rise = 1'b1;
      end
      if (count_next == CLR_FALL) begin
        rdo_at_rise = 1'b0;
        clr_at_rise = 1'b0;
      end
    end

    // arm and trigger
    if (state == CLEARING && state_next == ARMED) begin
      sel_at_rise = 32'd1;
      trk_at_rise = 1'b1;
    end
    if (state == ARMED && state_next == CAPTURING) busy_at_rise = 1'b1;

    // odd token register, entering SEL[1] at R(0)
    if (state == CAPTURING) begin
      sel_at_rise[1] = count == '0;
      for (int j = 1; j < 16; j++) sel_at_rise[2*j+1] = SEL[2*j-1];
    end

    // readout step 2
    if (state_next == READING && read_period_next == 1)
      window_at_rise = 1'b1;
  end

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      count        <= '0;
      read_pending <= 1'b0;
      sel_rise     <= '0;
      window_rise  <= 1'b0;
      trk_rise     <= 1'b0;
      rdo_rise     <= 1'b0;
      CLR          <= 1'b0;
      BUSY         <= 1'b0;
    end else begin
      state        <= state_next;
      count        <= count_next;
      read_pending <= (state != HOLDING) & (read_pending | (HOLD & read_rise));
      sel_rise     <= sel_at_rise ^ sel_fall;
      window_rise  <= window_at_rise ^ window_fall;
      trk_rise     <= trk_at_rise ^ trk_fall;
      rdo_rise     <= rdo_at_rise ^ rdo_fall;
      CLR          <= clr_at_rise;
      BUSY         <= busy_at_rise;
    end

  // -------------------------------------------------------------------------
  // Falling-edge outputs
  // -------------------------------------------------------------------------

  // The rising-edge state is stable here, so count still holds the period
  // that the last rising edge began. Cell 32 only closes the last sample of
  // cell 31.
  logic [5:0]             read_cell;
  logic [PERIOD_BITS-1:0] read_period;
  logic [31:0]            sel_at_fall;
  logic                   window_at_fall;
  logic                   trk_at_fall;
  logic                   rdo_at_fall;
  logic                   cap_at_fall;
  logic                   hold_at_fall;
  logic [3:0]             m_at_fall;
  logic                   valid_at_fall;

  assign read_cell   = count[PERIOD_BITS +: 6];
  assign read_period = count[PERIOD_BITS-1:0];

  always_comb begin
    sel_at_fall    = SEL;
    window_at_fall = read_window;
    trk_at_fall    = TRK;
    rdo_at_fall    = RDO;
    cap_at_fall    = CAP;
    hold_at_fall   = HOLD;
    m_at_fall      = M;
    valid_at_fall  = VALID;

    // even token register, leaving SEL[0] at F(0)
    if (CAP) begin
      sel_at_fall[0] = 1'b0;
      for (int j = 1; j < 16; j++) sel_at_fall[2*j] = SEL[2*j-2];
    end

    // capture and hold
    if (state == CAPTURING) begin
      if (count == '0) cap_at_fall = 1'b1;
      if (count == CAPTURE_END) begin
        cap_at_fall  = 1'b0;
        trk_at_fall  = 1'b0;
        hold_at_fall = 1'b1;
      end
      if (count == CAPTURE_LAST) rdo_at_fall = 1'b1;
    end

    // readout, odd steps
    if (state == READING) begin
      if (read_period == '0) begin
        sel_at_fall    = read_cell[5] ? 32'd0 : (32'd1 << read_cell[4:0]);
        window_at_fall = 1'b0;
        hold_at_fall   = 1'b0;
      end
      if (read_period[0]) begin
        valid_at_fall = 1'b1;
      end else begin
        m_at_fall     = 4'b0001 << (read_period >> 1);
        valid_at_fall = 1'b0;
      end
    end
  end

  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) begin
      sel_fall    <= '0;
      window_fall <= 1'b0;
      trk_fall    <= 1'b0;
      rdo_fall    <= 1'b0;
      CAP         <= 1'b0;
      HOLD        <= 1'b0;
      M           <= 4'b0001;
      VALID       <= 1'b0;
    end else begin
      sel_fall    <= sel_at_fall ^ sel_rise;
      window_fall <= window_at_fall ^ window_rise;
      trk_fall    <= trk_at_fall ^ trk_rise;
      rdo_fall    <= rdo_at_fall ^ rdo_rise;
      CAP         <= cap_at_fall;
      HOLD        <= hold_at_fall;
      M           <= m_at_fall;
      VALID       <= valid_at_fall;
    end

endmodule
