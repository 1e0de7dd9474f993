// Control logic of the Essaline PLL, clocked by the buffered reference refi.
// After reset it holds the control voltage at its preset, picks the band by
// counting divided edges against the reference, then closes the loop and
// watches lock as a running difference between reference cycles and divided
// edges. Divided edges are counted by a Gray counter that runs from fb divided
// by two, so only one flip-flop takes every fb edge. Until lock the count is
// sampled on every reference cycle; in lock it is sampled once a block of
// eight cycles, and the clocks of the sequencer, the lock detector, the search
// counters and the monitor are gated to the cycles where they have work. A
// watch on fb divided by two drops lock as soon as the reference stops, and a
// monitor, enabled by its own register, sums divided edges and the monitor
// sampler's decisions over windows of 1,024 cycles. In power-down refon
// stops refi at the reference buffer until a register write or a reset.
module ctrl (
  input  logic       refi,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       q,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic [2:0] band,
  output logic [3:0] n,
  output logic       preset,
  output logic       en,
  output logic       pd,
  output logic       pdph,
  output logic       refon
);

  localparam int BLOCK_BITS     = 3;
  localparam int BLOCK_CYCLES   = 8;
  localparam int PRESET_CYCLES  = 16;
  localparam int SETTLE_CYCLES  = 8;
  localparam int COUNT_CYCLES   = 32;
  localparam int COUNT_TARGET   = 32;
  localparam int LOCK_WINDOW    = 128;
  localparam int ACQUIRE_LIMIT  = 500;
  localparam int NO_EDGE_LIMIT  = 16;
  localparam int TIMER_BITS     = 9;
  localparam int GRAY_BITS      = 6;
  localparam int MONITOR_BITS   = 11;
  localparam int WINDOW_BITS    = 7;
  localparam int LOCKED_COUNT   = 1024;
  localparam int COUNT_LIMIT    = 8;
  localparam int PHASE_MIDDLE   = 512;

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_STATUS  = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_FREQ_LO = 4'd3;
  localparam logic [3:0] ADDR_FREQ_HI = 4'd4;
  localparam logic [3:0] ADDR_PHASE   = 4'd5;
  localparam logic [3:0] ADDR_MONITOR = 4'd6;

  localparam logic [3:0] N_MIN     = 4'd4;
  localparam logic [3:0] N_MAX     = 4'd8;
  localparam logic [2:0] FIRST_TRY = 3'b100;

  typedef enum logic [2:0] {
    PRESET,
    SETTLE,
    COUNT,
    ACQUIRE,
    LOCKED,
    RELOCK,
    PARK,
    POWERDOWN
  } state_t;

  // The next code of a Gray counter: with even parity the lowest bit
  // changes, otherwise the bit above the lowest one that is set.
  function automatic logic [GRAY_BITS-1:1] gray_high_next(input logic [GRAY_BITS-1:1] gray);
    logic [GRAY_BITS-1:1] next;
    logic                 found;
    next  = gray;
    found = 1'b0;
    if (!(^gray)) begin
      next[1] = !gray[1];
    end else begin
      for (int i = 1; i < GRAY_BITS - 1; i++)
        if (!found && gray[i]) begin
          next[i+1] = !gray[i+1];
          found     = 1'b1;
        end
      if (!found)
        next[GRAY_BITS-1] = !gray[GRAY_BITS-1];
    end
    return next;
  endfunction

  function automatic logic [2:0] block_next(input logic [2:0] gray);
    if (!(^gray))      return {gray[2:1], !gray[0]};
    else if (gray[0])  return {gray[2], !gray[1], gray[0]};
    else               return {!gray[2], gray[1:0]};
  endfunction

  function automatic logic [GRAY_BITS-1:0] to_binary(input logic [GRAY_BITS-1:0] gray);
    logic [GRAY_BITS-1:0] value;
    value[GRAY_BITS-1] = gray[GRAY_BITS-1];
    for (int i = GRAY_BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  state_t state;
  logic   reset_n;
  logic   start;
  logic   seq_enable;
  logic   fast;
  logic   closed;
  logic   powered_down;
  logic   write_ctrl;
  logic   clear_pending;
  logic   monitor_run;

  assign fast         = state != LOCKED && state != POWERDOWN;
  assign closed       = state == ACQUIRE || state == LOCKED || state == RELOCK || state == PARK;
  assign powered_down = state == POWERDOWN;

  // Block phase, on every reference edge
  //
  // The block is a three-bit Gray count of refi edges, which the reference
  // watch samples on fb. Its eight states keep the watch from aliasing down
  // to fb = f_REF/4 though it samples on every second fb edge. It leaves
  // reset with rst_n, as the watch does, so that the watch never sees it
  // still while both domains start, and its first step changes one bit.
  logic [2:0] block_gray;
  logic       block_end;

  always_ff @(posedge refi or negedge rst_n)
    if (!rst_n) block_gray <= '0;
    else        block_gray <= block_next(block_gray);

  assign block_end = block_gray == 3'b100;

  // Clock gates
  //
  // seq_clock runs on every cycle until lock, once a block in lock, and on a
  // write to CTRL, which restarts the sequence. In power-down it runs only
  // for such a write or a pending clear. In lock every edge but a restart
  // ends a block, so the lock detector sees a block between samples of the
  // divided count.
  logic seq_clock;
  logic reg_clock;
  logic sample_clock;
  logic search_enable;
  logic search_clock;
  logic event_enable;
  logic event_clock;
  logic monitor_enable;
  logic monitor_clock;
  logic result_enable;
  logic result_clock;

  assign seq_enable = !reset_n || fast || write_ctrl
                   || (block_end && (state == LOCKED || clear_pending));

  sky130_fd_sc_hd__dlclkp_1 seq_gate (.CLK(refi), .GATE(seq_enable), .GCLK(seq_clock));
  // Every gate also runs while reset is held, so that a simulator whose
  // flip-flops start at zero, where reset_n never falls, still loads the
  // reset values.
  sky130_fd_sc_hd__dlclkp_1 reg_gate (.CLK(refi), .GATE(reg_write || !reset_n), .GCLK(reg_clock));
  sky130_fd_sc_hd__dlclkp_1 sample_gate (.CLK(refi), .GATE(monitor_run || !reset_n), .GCLK(sample_clock));

  sky130_fd_sc_hd__dlclkp_1 search_gate (.CLK(seq_clock), .GATE(search_enable), .GCLK(search_clock));
  sky130_fd_sc_hd__dlclkp_1 event_gate (.CLK(seq_clock), .GATE(event_enable), .GCLK(event_clock));
  sky130_fd_sc_hd__dlclkp_1 monitor_gate (.CLK(seq_clock), .GATE(monitor_enable), .GCLK(monitor_clock));
  sky130_fd_sc_hd__dlclkp_1 result_gate (.CLK(seq_clock), .GATE(result_enable), .GCLK(result_clock));

  // Reset release
  logic [1:0] reset_pipe;

  always_ff @(posedge event_clock or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // Divided edge counter
  //
  // fb_half toggles on every fb edge. Bits 5 to 1 of the Gray count are a
  // Gray counter of their own that steps on fb_half's falling edge, the
  // second of each pair of fb edges, and bit 0 is the count's lowest binary
  // bit XOR the next, so it changes on fb_half's rising edge, the first of
  // each pair. Every fb edge therefore changes one bit, and no flip-flop but
  // fb_half takes every edge. Bit 0 is set from a flip-flop that holds the
  // parity of bits 5 to 1, and that flip-flop from those bits, so every
  // path between the two edges of fb_half is a flip-flop and an inverter,
  // and a flipped bit leaves a valid count within one pair of edges.
  //
  // The counter and the reference watch leave reset on rst_n without a
  // synchronizer. From their reset state the first fb edge changes one bit of
  // each count, so a flip-flop that leaves reset one edge late only delays
  // the count by that edge.
  logic                 fb_half;
  logic                 gray_low;
  logic [GRAY_BITS-1:1] gray_high;
  logic                 high_parity;
  logic [GRAY_BITS-1:0] fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_half <= 1'b0;
    else        fb_half <= !fb_half;

  always_ff @(posedge fb_half or negedge rst_n)
    if (!rst_n) gray_low <= 1'b0;
    else        gray_low <= !high_parity;

  always_ff @(negedge fb_half or negedge rst_n)
    if (!rst_n) begin
      gray_high   <= '0;
      high_parity <= 1'b0;
    end else begin
      gray_high   <= gray_high_next(gray_high);
      high_parity <= !(^gray_high);
    end

  assign fb_gray = {gray_high, gray_low};

  // The count is sampled on the falling edge because in lock every fb edge
  // lands on a rising edge of refi.
  logic [GRAY_BITS-1:0] gray_meta;
  logic [GRAY_BITS-1:0] gray_sample;

  always_ff @(negedge seq_clock or negedge reset_n)
    if (!reset_n) begin
      gray_meta   <= '0;
      gray_sample <= '0;
    end else begin
      gray_meta   <= fb_gray;
      gray_sample <= gray_meta;
    end

  // Only the Gray decode sits in the half-cycle path from the falling edge,
  // and the difference is taken between two rising-edge registers. In lock a
  // sample is taken half a cycle after a block's edge and read at the next
  // block's, so it has seven and a half cycles to settle and the second stage
  // is passed over.
  logic [GRAY_BITS-1:0] edges_now;
  logic [GRAY_BITS-1:0] edges_seen;
  logic [GRAY_BITS-1:0] edge_step;

  always_ff @(posedge seq_clock or negedge reset_n)
    if (!reset_n) begin
      edges_now  <= '0;
      edges_seen <= '0;
    end else begin
      edges_now  <= to_binary(fast ? gray_sample : gray_meta);
      edges_seen <= edges_now;
    end

  assign edge_step = edges_now - edges_seen;

  // Reference watch on fb divided by two
  //
  // Two samples in a row without a change of the reference count set
  // ref_missing, which restarts the loop when it clears. A running reference
  // changes the count between every other sample up to fb = 4 f_REF, above
  // the 391 MHz the logic is timed for. In lock fb is within a count of
  // f_REF, where the count changes between every two samples, so one quiet
  // sample (ref_quiet) already drops the lock output. The pipeline leaves
  // reset as if the count had just stepped twice, so after reset release the
  // reference has three samples to show its first edge.
  logic [2:0] watch_meta;
  logic [2:0] watch_sync;
  logic [2:0] watch_last;
  logic       ref_quiet;
  logic       ref_missing;

  always_ff @(posedge fb_half or negedge rst_n)
    if (!rst_n) begin
      watch_meta  <= 3'b000;
      watch_sync  <= 3'b001;
      watch_last  <= 3'b011;
      ref_quiet   <= 1'b0;
      ref_missing <= 1'b0;
    end else begin
      watch_meta <= block_gray;
      watch_sync <= watch_meta;
      watch_last <= watch_sync;
      if (watch_sync != watch_last) begin
        ref_quiet   <= 1'b0;
        ref_missing <= 1'b0;
      end else if (ref_quiet) begin
        ref_missing <= 1'b1;
      end else begin
        ref_quiet <= 1'b1;
      end
    end

  logic [2:0] missing_pipe;
  logic       reference_back;

  always_ff @(posedge seq_clock or negedge reset_n)
    if (!reset_n) missing_pipe <= '0;
    else          missing_pipe <= {missing_pipe[1:0], ref_missing};

  assign reference_back = missing_pipe[1] & ~missing_pipe[2];

  // Register writes
  //
  // The bank is clocked only by a write. A clear of lock_lost or a new
  // monitor window leaves a request that the sequencer or the monitor takes
  // at its next block. A request is made pending by setting it unlike its
  // acknowledge, so two writes before it is taken still leave one.
  logic       write_status;
  logic       write_band;
  logic       write_monitor;
  logic [3:0] written_n;
  logic       override_en;
  logic [2:0] override_band;
  logic       power_down;
  logic       monitor_en;
  logic       clear_request;
  logic       clear_ack;
  logic       window_request;
  logic       window_ack;

  assign write_ctrl    = reg_write && reg_addr == ADDR_CTRL;
  assign write_status  = reg_write && reg_addr == ADDR_STATUS;
  assign write_band    = reg_write && reg_addr == ADDR_BAND;
  assign write_monitor = reg_write && reg_addr == ADDR_MONITOR;

  assign written_n = reg_wdata[3:0] < N_MIN ? N_MIN :
                     reg_wdata[3:0] > N_MAX ? N_MAX : reg_wdata[3:0];

  always_ff @(posedge reg_clock or negedge reset_n)
    if (!reset_n) begin
      n              <= N_MAX;
      override_en    <= 1'b0;
      override_band  <= '0;
      power_down     <= 1'b0;
      monitor_en     <= 1'b0;
      clear_request  <= 1'b0;
      window_request <= 1'b0;
    end else begin
      if (write_ctrl) begin
        n             <= written_n;
        override_en   <= reg_wdata[4];
        power_down    <= reg_wdata[6];
      end
      if (write_band)
        override_band <= reg_wdata[2:0];
      if (write_status && reg_wdata[1])
        clear_request <= !clear_ack;
      if (write_monitor) begin
        monitor_en <= reg_wdata[0];
        if (reg_wdata[0])
          window_request <= !window_ack;
      end
    end

  assign clear_pending = clear_request != clear_ack;

  // Sequencer
  logic [TIMER_BITS-1:0] timer;
  logic [1:0]            trial_bit;
  logic [8:0]            search_count;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [8:0]            last_count;  // read by the testbench
  /* verilator lint_on UNUSEDSIGNAL */
  logic [8:0]            count_total;
  logic                  retried;
  logic                  search_fail;
  logic                  restart;
  logic                  failure;
  logic                  declare;
  logic                  drop;
  logic                  no_edges;
  logic [2:0]            start_band;

  assign start      = write_ctrl || (reference_back && !powered_down);

  // In lock the sequencer's state, the lock window and flags and the status
  // change only on an event, so their clock runs only then. The loop outputs
  // stay on seq_clock, one gate nearer refi, for their 1 ns output budget.
  assign event_enable = state != LOCKED || start || drop || reference_back || clear_pending
                     || !reset_n;
  assign restart    = start || (failure && !retried);
  assign start_band = (write_ctrl ? reg_wdata[4] : override_en) ? override_band : FIRST_TRY;

  always_comb begin
    count_total = search_count + 9'(edge_step);
    if (count_total < search_count)
      count_total = '1;
  end

  always_comb
    case (state)
      ACQUIRE: failure = no_edges && !declare;
      RELOCK:  failure = !declare && (no_edges || timer == TIMER_BITS'(ACQUIRE_LIMIT - 1));
      default: failure = 1'b0;
    endcase

  always_ff @(posedge event_clock or negedge reset_n)
    if (!reset_n) begin
      state       <= PRESET;
      retried     <= 1'b0;
      search_fail <= 1'b0;
    end else if (start) begin
      if (write_ctrl ? reg_wdata[6] : power_down) state <= POWERDOWN;
      else                                         state <= PRESET;
      retried     <= 1'b0;
      search_fail <= 1'b0;
    end else if (failure && !retried) begin
      state   <= PRESET;
      retried <= 1'b1;
    end else if (failure) begin
      state       <= PARK;
      search_fail <= 1'b1;
    end else begin
      case (state)
        PRESET:
          if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) begin
            if (override_en) state <= ACQUIRE;
            else             state <= SETTLE;
          end

        SETTLE:
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1))
            state <= COUNT;

        COUNT:
          if (timer == TIMER_BITS'(COUNT_CYCLES - 1) && trial_bit == 2'd0)
            state <= ACQUIRE;
          else if (timer == TIMER_BITS'(COUNT_CYCLES - 1))
            state <= SETTLE;

        ACQUIRE:
          if (declare) begin
            state <= LOCKED;
          end else if (timer == TIMER_BITS'(ACQUIRE_LIMIT - 1)) begin
            state       <= PARK;
            search_fail <= 1'b1;
          end

        LOCKED:
          if (drop) state <= RELOCK;

        RELOCK:
          if (declare) state <= LOCKED;

        default: ;
      endcase
    end

  // Search counters, clocked only while the sequencer counts
  assign search_enable = state == PRESET || state == SETTLE || state == COUNT
                      || state == ACQUIRE || state == RELOCK || start || drop || !reset_n;

  always_ff @(posedge search_clock or negedge reset_n)
    if (!reset_n) begin
      timer        <= '0;
      band         <= FIRST_TRY;
      trial_bit    <= 2'd2;
      search_count <= '0;
      last_count   <= '0;
    end else if (restart) begin
      timer     <= '0;
      trial_bit <= 2'd2;
      if (!(start && (write_ctrl ? reg_wdata[6] : power_down)))
        band <= start ? start_band : (override_en ? override_band : FIRST_TRY);
    end else begin
      case (state)
        PRESET:
          if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) timer <= '0;
          else                                          timer <= timer + 1'b1;

        SETTLE:
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            timer        <= '0;
            search_count <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNT:
          if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
            timer      <= '0;
            last_count <= count_total;
            if (count_total > 9'(COUNT_TARGET))
              band[trial_bit] <= 1'b0;
            if (trial_bit != 2'd0) begin
              band[trial_bit - 1'b1] <= 1'b1;
              trial_bit              <= trial_bit - 1'b1;
            end
          end else begin
            search_count <= count_total;
            timer        <= timer + 1'b1;
          end

        ACQUIRE, RELOCK:
          timer <= timer + 1'b1;

        LOCKED:
          timer <= '0;

        default: ;
      endcase
    end

  // Lock detector
  //
  // d goes up by the reference cycles between two samples and down by the
  // divided edges counted between them, and is kept only while it stays
  // within one of zero. Until lock the samples are a cycle apart. Lock is
  // declared at a block's end, so that in lock the samples fall a block
  // apart. The first two blocks in lock read samples taken around the
  // change, one and two cycles apart.
  logic signed [1:0] diff;
  logic signed [7:0] diff_next;
  logic        [3:0] step_cycles;
  logic        [1:0] blocks_locked;
  logic        [6:0] window;
  logic              locked;
  logic              out_of_step;
  logic        [4:0] quiet_cycles;

  always_comb
    if (state != LOCKED)          step_cycles = 4'd1;
    else if (blocks_locked == 0)  step_cycles = 4'd1;
    else if (blocks_locked == 1)  step_cycles = 4'd2;
    else                          step_cycles = 4'(BLOCK_CYCLES);

  assign diff_next   = 8'(diff) + 8'(step_cycles) - $signed({2'b00, edge_step});
  assign out_of_step = diff_next >= 8'sd2 || diff_next <= -8'sd2;
  assign declare     = closed && !locked && !out_of_step && block_end
                    && window == 7'(LOCK_WINDOW - 1);
  assign drop        = closed && locked && out_of_step;
  assign no_edges    = quiet_cycles == 5'(NO_EDGE_LIMIT);

  always_ff @(posedge seq_clock or negedge reset_n)
    if (!reset_n)                                            diff <= '0;
    else if (!closed || start || failure || out_of_step)     diff <= '0;
    else                                                     diff <= 2'(diff_next);

  always_ff @(posedge event_clock or negedge reset_n)
    if (!reset_n) begin
      window <= '0;
      locked <= 1'b0;
    end else if (!closed || start || failure || out_of_step) begin
      window <= '0;
      locked <= 1'b0;
    end else begin
      if (!locked && window != 7'(LOCK_WINDOW - 1))
        window <= window + 1'b1;
      if (declare)
        locked <= 1'b1;
    end

  always_ff @(posedge seq_clock or negedge reset_n)
    if (!reset_n)                 blocks_locked <= '0;
    else if (state != LOCKED)     blocks_locked <= '0;
    else if (blocks_locked != 2)  blocks_locked <= blocks_locked + 1'b1;

  always_ff @(posedge event_clock or negedge reset_n)
    if (!reset_n)
      quiet_cycles <= '0;
    else if (!closed || state == LOCKED || start || edge_step != '0)
      quiet_cycles <= '0;
    else if (!no_edges)
      quiet_cycles <= quiet_cycles + 1'b1;

  // Status flags
  //
  // A clear takes effect at the sequencer's next block, and reads as cleared
  // from the write on.
  logic lock_lost;
  logic lock_lost_read;

  always_ff @(posedge event_clock or negedge reset_n)
    if (!reset_n) begin
      lock_lost <= 1'b0;
      clear_ack <= 1'b0;
    end else if (reference_back || drop) begin
      // A clear written before the event does not erase it
      lock_lost <= 1'b1;
      clear_ack <= clear_request;
    end else if (clear_pending) begin
      lock_lost <= 1'b0;
      clear_ack <= clear_request;
    end

  assign lock           = locked & ~ref_quiet;
  assign lock_lost_read = lock_lost & ~clear_pending;

  // Pump enable, preset and power-down change on the falling edge, half a
  // period after the phase detector has compared and reset near lock.
  //
  // pd powers the loop down and pdph the phase buffers and the divider. The
  // loop wakes with preset, which charges the cold filter; the ring needs up
  // to 55 ns to reach the window and some cycles more to reach its swing. The
  // buffers' feedback capacitors would drag a ring that isn't running below
  // ground, so pdph holds the buffers, and with them the phases, until the
  // preset state ends 16 reference cycles later. Their bias then settles
  // through the search's first settle wait, before the first count window.
  always_ff @(negedge seq_clock or negedge reset_n)
    if (!reset_n) begin
      preset <= 1'b1;
      en     <= 1'b0;
      pd     <= 1'b0;
      pdph   <= 1'b1;
    end else begin
      preset <= state == PRESET || state == SETTLE || state == COUNT;
      en     <= closed;
      pd     <= powered_down;
      pdph   <= powered_down || state == PRESET;
    end

  // Reference gate
  //
  // refon enables the gate at refbuf's input, which holds refi low in
  // power-down. It is combinational because no refi edge could clock a
  // write in. A write raises it at once, and since refi rests low every
  // clock gate is open, so the first new edge takes the write. pd then
  // falls on the next falling edge and holds refon up. A reset clears pd
  // asynchronously.
  assign refon = !pd || reg_write;

  // Monitor
  //
  // The sampler is clocked by refi with d = fbi, so q high means fb was
  // already high at the reference edge and the divided clock is early. q
  // settles 0.08 to 0.26 ns after the rising edge, later when the edges
  // nearly coincide, so we take it on the falling edge. Decisions are added up
  // within each block on every cycle, and the block's sum goes into the
  // window's at the block's end.
  logic                   q_sample;
  logic [BLOCK_BITS-1:0]  early_block;
  logic [BLOCK_BITS:0]    early_step;

  assign monitor_run = monitor_en && !powered_down;

  always_ff @(negedge sample_clock or negedge reset_n)
    if (!reset_n) q_sample <= 1'b0;
    else          q_sample <= q;

  assign early_step = {1'b0, early_block} + (BLOCK_BITS + 1)'(q_sample);

  always_ff @(posedge sample_clock or negedge reset_n)
    if (!reset_n)       early_block <= '0;
    else if (block_end) early_block <= '0;
    else                early_block <= early_step[BLOCK_BITS-1:0];

  // The monitor takes its own sample of the divided count at each block's
  // end, on the falling edge, and reads it at the next block's end, so its
  // windows are whole blocks of samples whether the loop is locked or not.
  // After it is turned on, the first three block ends fill this pipeline and
  // then a window starts.
  logic [GRAY_BITS-1:0]    monitor_gray;
  logic [GRAY_BITS-1:0]    monitor_now;
  logic [GRAY_BITS-1:0]    monitor_seen;
  logic [GRAY_BITS-1:0]    block_edges;
  logic [1:0]              filled;
  logic [WINDOW_BITS-1:0]  window_block;
  logic [MONITOR_BITS-1:0] edge_sum;
  logic [MONITOR_BITS-1:0] early_sum;
  logic [MONITOR_BITS:0]   edge_wide;
  logic [MONITOR_BITS-1:0] edge_total;
  logic [MONITOR_BITS-1:0] early_total;
  logic                    window_pending;
  logic                    window_end;

  assign monitor_enable = (monitor_run && block_end) || !reset_n;

  always_ff @(negedge monitor_clock or negedge reset_n)
    if (!reset_n) monitor_gray <= '0;
    else          monitor_gray <= fb_gray;

  always_ff @(posedge monitor_clock or negedge reset_n)
    if (!reset_n) begin
      monitor_now  <= '0;
      monitor_seen <= '0;
    end else begin
      monitor_now  <= to_binary(monitor_gray);
      monitor_seen <= monitor_now;
    end

  assign block_edges = monitor_now - monitor_seen;

  // An 11-bit count passes 2,047 only with fb above twice f_REF, and we
  // saturate there so that such a clock can't wrap to a count near 1,024.
  assign edge_wide      = {1'b0, edge_sum} + (MONITOR_BITS + 1)'(block_edges);
  assign edge_total     = edge_wide[MONITOR_BITS] ? '1 : edge_wide[MONITOR_BITS-1:0];
  assign early_total    = early_sum + MONITOR_BITS'(early_step);
  assign window_pending = window_request != window_ack;
  assign window_end     = block_end && window_block == '1 && !window_pending;
  assign result_enable  = (monitor_run && window_end) || !reset_n;

  always_ff @(posedge monitor_clock or negedge reset_n)
    if (!reset_n) begin
      filled       <= '0;
      window_block <= '0;
      edge_sum     <= '0;
      early_sum    <= '0;
      window_ack   <= 1'b0;
    end else if (window_pending) begin
      edge_sum  <= '0;
      early_sum <= '0;
      if (filled == 2'd2) begin
        filled       <= '0;
        window_block <= '0;
        window_ack   <= window_request;
      end else begin
        filled <= filled + 1'b1;
      end
    end else begin
      window_block <= window_block + 1'b1;
      edge_sum     <= window_end ? '0 : edge_total;
      early_sum    <= window_end ? '0 : early_total;
    end

  // Results of the last whole window
  logic [MONITOR_BITS-1:0] freq_count;
  logic [MONITOR_BITS-1:0] phase_sum;
  logic                    no_clock;
  logic                    freq_flag;
  logic                    phase_early;

  always_ff @(posedge result_clock or negedge reset_n)
    if (!reset_n) begin
      freq_count  <= '0;
      phase_sum   <= '0;
      no_clock    <= 1'b0;
      freq_flag   <= 1'b0;
      phase_early <= 1'b0;
    end else begin
      freq_count  <= edge_total;
      phase_sum   <= early_total;
      no_clock    <= edge_total == '0;
      freq_flag   <= edge_total > MONITOR_BITS'(LOCKED_COUNT + COUNT_LIMIT)
                  || edge_total < MONITOR_BITS'(LOCKED_COUNT - COUNT_LIMIT);
      phase_early <= early_total > MONITOR_BITS'(PHASE_MIDDLE);
    end

  // Register reads
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0] unused_wdata;
  logic [2:0] unused_phase;
  /* verilator lint_on UNUSEDSIGNAL */

  assign unused_wdata = {reg_wdata[7], reg_wdata[5]};
  assign unused_phase = phase_sum[2:0];

  always_comb
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {1'b0, power_down, 1'b0, override_en, n};
      ADDR_STATUS:  reg_rdata = {2'b00, phase_early, freq_flag, no_clock, search_fail, lock_lost_read, lock};
      ADDR_BAND:    reg_rdata = {5'b00000, band};
      ADDR_FREQ_LO: reg_rdata = freq_count[7:0];
      ADDR_FREQ_HI: reg_rdata = {5'b00000, freq_count[10:8]};
      ADDR_PHASE:   reg_rdata = phase_sum[10:3];
      ADDR_MONITOR: reg_rdata = {7'b0000000, monitor_en};
      default:      reg_rdata = 8'h00;
    endcase

endmodule
