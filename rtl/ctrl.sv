// Control logic of the Essaline PLL, clocked by the buffered reference refi.
// After reset it holds the control voltage at its preset, picks the band by
// counting divided edges against the reference, then closes the loop and
// watches lock as a running difference between reference cycles and divided
// edges. Divided edges are counted by a Gray counter on fb, and a second small
// counter on fb drops lock as soon as the reference stops. A free-running
// monitor sums the divided edges and the monitor sampler's decisions over
// windows of 1,024 reference cycles and holds each window's results for the
// registers.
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
  output logic       en
);

  localparam int PRESET_CYCLES = 16;
  localparam int SETTLE_CYCLES = 8;
  localparam int COUNT_CYCLES  = 32;
  localparam int COUNT_TARGET  = 32;
  localparam int LOCK_WINDOW   = 128;
  localparam int ACQUIRE_LIMIT = 500;
  localparam int NO_EDGE_LIMIT = 16;
  localparam int GRAY_BITS     = 6;
  localparam int WATCH_BITS    = 4;
  localparam int MONITOR_BITS  = 11;
  localparam int WINDOW_BITS   = 10;
  localparam int LOCKED_COUNT  = 1024;
  localparam int COUNT_LIMIT   = 8;
  localparam int PHASE_MIDDLE  = 512;

  // The synchronizer takes three more fb edges, so lock falls on the eighth
  // divided edge after the last reference edge.
  localparam int QUIET_LIMIT = 4;

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_STATUS  = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_FREQ_LO = 4'd3;
  localparam logic [3:0] ADDR_FREQ_HI = 4'd4;
  localparam logic [3:0] ADDR_PHASE   = 4'd5;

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
    PARK
  } state_t;

  function automatic logic [GRAY_BITS-1:0] to_gray(input logic [GRAY_BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [GRAY_BITS-1:0] to_binary(input logic [GRAY_BITS-1:0] gray);
    logic [GRAY_BITS-1:0] value;
    value[GRAY_BITS-1] = gray[GRAY_BITS-1];
    for (int i = GRAY_BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  // Reset release, one synchronizer per clock
  logic [1:0] refi_reset_pipe;
  logic       reset_n;

  always_ff @(posedge refi or negedge rst_n)
    if (!rst_n) refi_reset_pipe <= '0;
    else        refi_reset_pipe <= {refi_reset_pipe[0], 1'b1};

  assign reset_n = refi_reset_pipe[1];

  logic [1:0] fb_reset_pipe;
  logic       fb_reset_n;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_pipe <= '0;
    else        fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign fb_reset_n = fb_reset_pipe[1];

  // Divided edge counter
  logic [GRAY_BITS-1:0] fb_count;
  logic [GRAY_BITS-1:0] fb_gray;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 1'b1;
      fb_gray  <= to_gray(fb_count + 1'b1);
    end

  // The count is sampled on the falling edge of refi because in lock every
  // fb edge lands on a rising edge.
  logic [GRAY_BITS-1:0] gray_meta;
  logic [GRAY_BITS-1:0] gray_sample;

  always_ff @(negedge refi or negedge reset_n)
    if (!reset_n) begin
      gray_meta   <= '0;
      gray_sample <= '0;
    end else begin
      gray_meta   <= fb_gray;
      gray_sample <= gray_meta;
    end

  // Only the Gray decode sits in the half-cycle path from the falling edge,
  // and the difference is taken between two rising-edge registers.
  logic [GRAY_BITS-1:0] edges_now;
  logic [GRAY_BITS-1:0] edges_seen;
  logic [GRAY_BITS-1:0] edge_step;

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) begin
      edges_now  <= '0;
      edges_seen <= '0;
    end else begin
      edges_now  <= to_binary(gray_sample);
      edges_seen <= edges_now;
    end

  assign edge_step = edges_now - edges_seen;

  // Reference watch on fb. A single toggle would alias when fb runs near
  // f_REF/2, because it flips twice between fb edges, so we pass a 4-bit Gray
  // count of refi edges, which aliases only near f_REF/16.
  logic [WATCH_BITS-1:0] ref_count;
  logic [WATCH_BITS-1:0] ref_next;
  logic [WATCH_BITS-1:0] ref_gray;

  assign ref_next = ref_count + 1'b1;

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_next;
      ref_gray  <= ref_next ^ (ref_next >> 1);
    end

  logic [WATCH_BITS-1:0] watch_meta;
  logic [WATCH_BITS-1:0] watch_sync;
  logic [WATCH_BITS-1:0] watch_last;
  logic [2:0]            quiet_edges;
  logic                  ref_missing;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      watch_meta  <= '0;
      watch_sync  <= '0;
      watch_last  <= '0;
      quiet_edges <= '0;
      ref_missing <= 1'b0;
    end else begin
      watch_meta <= ref_gray;
      watch_sync <= watch_meta;
      watch_last <= watch_sync;
      if (watch_sync != watch_last) begin
        quiet_edges <= '0;
        ref_missing <= 1'b0;
      end else if (quiet_edges == 3'(QUIET_LIMIT)) begin
        ref_missing <= 1'b1;
      end else begin
        quiet_edges <= quiet_edges + 1'b1;
      end
    end

  logic [2:0] missing_pipe;
  logic       reference_back;

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) missing_pipe <= '0;
    else          missing_pipe <= {missing_pipe[1:0], ref_missing};

  assign reference_back = missing_pipe[1] & ~missing_pipe[2];

  // Register writes
  logic       write_ctrl;
  logic       write_status;
  logic       write_band;
  logic       override_en;
  logic [2:0] override_band;
  logic [3:0] written_n;

  assign write_ctrl   = reg_write && reg_addr == ADDR_CTRL;
  assign write_status = reg_write && reg_addr == ADDR_STATUS;
  assign write_band   = reg_write && reg_addr == ADDR_BAND;

  assign written_n = reg_wdata[3:0] < N_MIN ? N_MIN :
                     reg_wdata[3:0] > N_MAX ? N_MAX : reg_wdata[3:0];

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) begin
      n             <= N_MAX;
      override_en   <= 1'b0;
      override_band <= '0;
    end else begin
      if (write_ctrl) begin
        n           <= written_n;
        override_en <= reg_wdata[4];
      end
      if (write_band)
        override_band <= reg_wdata[2:0];
    end

  // Sequencer
  state_t     state;
  logic [8:0] timer;
  logic [1:0] trial_bit;
  logic [8:0] search_count;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [8:0] last_count;  // read by the testbench
  /* verilator lint_on UNUSEDSIGNAL */
  logic [8:0] count_total;
  logic       retried;
  logic       search_fail;
  logic       start;
  logic       failure;
  logic       closed;
  logic       declare;
  logic       drop;
  logic       no_edges;
  logic [2:0] start_band;

  assign closed = state == ACQUIRE || state == LOCKED || state == RELOCK || state == PARK;
  assign start  = write_ctrl || reference_back;

  assign start_band = (write_ctrl ? reg_wdata[4] : override_en) ? override_band : FIRST_TRY;

  always_comb begin
    count_total = search_count + 9'(edge_step);
    if (count_total < search_count)
      count_total = '1;
  end

  always_comb
    case (state)
      ACQUIRE: failure = no_edges && !declare;
      RELOCK:  failure = !declare && (no_edges || timer == 9'(ACQUIRE_LIMIT - 1));
      default: failure = 1'b0;
    endcase

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) begin
      state        <= PRESET;
      timer        <= '0;
      band         <= FIRST_TRY;
      trial_bit    <= 2'd2;
      search_count <= '0;
      last_count   <= '0;
      retried      <= 1'b0;
      search_fail  <= 1'b0;
    end else if (start || (failure && !retried)) begin
      state       <= PRESET;
      timer       <= '0;
      band        <= start ? start_band : (override_en ? override_band : FIRST_TRY);
      trial_bit   <= 2'd2;
      retried     <= !start;
      search_fail <= 1'b0;
    end else if (failure) begin
      state       <= PARK;
      search_fail <= 1'b1;
    end else begin
      case (state)
        PRESET:
          if (timer == 9'(PRESET_CYCLES - 1)) begin
            timer <= '0;
            if (override_en) state <= ACQUIRE;
            else             state <= SETTLE;
          end else begin
            timer <= timer + 1'b1;
          end

        SETTLE:
          if (timer == 9'(SETTLE_CYCLES - 1)) begin
            timer        <= '0;
            search_count <= '0;
            state        <= COUNT;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNT:
          if (timer == 9'(COUNT_CYCLES - 1)) begin
            timer        <= '0;
            last_count   <= count_total;
            if (count_total > 9'(COUNT_TARGET))
              band[trial_bit] <= 1'b0;
            if (trial_bit == 2'd0) begin
              state <= ACQUIRE;
            end else begin
              band[trial_bit - 1'b1] <= 1'b1;
              trial_bit              <= trial_bit - 1'b1;
              state                  <= SETTLE;
            end
          end else begin
            search_count <= count_total;
            timer        <= timer + 1'b1;
          end

        ACQUIRE:
          if (declare) begin
            state <= LOCKED;
          end else if (timer == 9'(ACQUIRE_LIMIT - 1)) begin
            state       <= PARK;
            search_fail <= 1'b1;
          end else begin
            timer <= timer + 1'b1;
          end

        LOCKED:
          if (drop) begin
            timer <= '0;
            state <= RELOCK;
          end

        RELOCK:
          if (declare) state <= LOCKED;
          else         timer <= timer + 1'b1;

        default: ;
      endcase
    end

  // Lock detector
  logic signed [7:0] diff;
  logic signed [7:0] diff_next;
  logic        [6:0] window;
  logic              locked;
  logic              out_of_step;
  logic        [4:0] quiet_cycles;

  assign diff_next   = diff + 8'sd1 - $signed({2'b00, edge_step});
  assign out_of_step = diff_next >= 8'sd2 || diff_next <= -8'sd2;
  assign declare     = closed && !locked && !out_of_step && window == 7'(LOCK_WINDOW - 1);
  assign drop        = closed && locked && out_of_step;
  assign no_edges    = quiet_cycles == 5'(NO_EDGE_LIMIT);

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) begin
      diff   <= '0;
      window <= '0;
      locked <= 1'b0;
    end else if (!closed || start || failure) begin
      diff   <= '0;
      window <= '0;
      locked <= 1'b0;
    end else if (out_of_step) begin
      diff   <= '0;
      window <= '0;
      locked <= 1'b0;
    end else begin
      diff <= diff_next;
      if (!locked) begin
        window <= window + 1'b1;
        locked <= window == 7'(LOCK_WINDOW - 1);
      end
    end

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n)            quiet_cycles <= '0;
    else if (!closed || start || edge_step != '0) quiet_cycles <= '0;
    else if (!no_edges)      quiet_cycles <= quiet_cycles + 1'b1;

  // Status flags
  logic lock_lost;

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n)                          lock_lost <= 1'b0;
    else if (reference_back || drop)       lock_lost <= 1'b1;
    else if (write_status && reg_wdata[1]) lock_lost <= 1'b0;

  assign lock = locked & ~ref_missing;

  // Pump enable and preset change on the falling edge, half a period after
  // the phase detector has compared and reset near lock.
  always_ff @(negedge refi or negedge reset_n)
    if (!reset_n) begin
      preset <= 1'b1;
      en     <= 1'b0;
    end else begin
      preset <= !closed;
      en     <= closed;
    end

  // Monitor sampler decision
  //
  // The sampler is clocked by refi with d = fbi, so q high means fb was
  // already high at the reference edge and the divided clock is early. q
  // settles 0.08 to 0.26 ns after the rising edge, later when the edges
  // nearly coincide, so we take it on the falling edge.
  logic q_sample;

  always_ff @(negedge refi or negedge reset_n)
    if (!reset_n) q_sample <= 1'b0;
    else          q_sample <= q;

  logic [WINDOW_BITS-1:0]  window_cycle;
  logic [MONITOR_BITS-1:0] edge_sum;
  logic [MONITOR_BITS-1:0] early_sum;
  logic [MONITOR_BITS:0]   edge_wide;
  logic [MONITOR_BITS-1:0] edge_total;
  logic [MONITOR_BITS-1:0] early_total;
  logic                    window_end;

  // An 11-bit count passes 2,047 only with fb above twice f_REF, and we
  // saturate there so that such a clock can't wrap to a count near 1,024.
  assign edge_wide   = {1'b0, edge_sum} + (MONITOR_BITS + 1)'(edge_step);
  assign edge_total  = edge_wide[MONITOR_BITS] ? '1 : edge_wide[MONITOR_BITS-1:0];
  assign early_total = early_sum + MONITOR_BITS'(q_sample);
  assign window_end  = window_cycle == '1;

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) begin
      window_cycle <= '0;
      edge_sum     <= '0;
      early_sum    <= '0;
    end else begin
      window_cycle <= window_cycle + 1'b1;
      edge_sum     <= window_end ? '0 : edge_total;
      early_sum    <= window_end ? '0 : early_total;
    end

  // Results of the last whole window
  logic [MONITOR_BITS-1:0] freq_count;
  logic [MONITOR_BITS-1:0] phase_sum;
  logic                    no_clock;
  logic                    freq_flag;
  logic                    phase_early;

  always_ff @(posedge refi or negedge reset_n)
    if (!reset_n) begin
      freq_count  <= '0;
      phase_sum   <= '0;
      no_clock    <= 1'b0;
      freq_flag   <= 1'b0;
      phase_early <= 1'b0;
    end else if (window_end) begin
      freq_count  <= edge_total;
      phase_sum   <= early_total;
      no_clock    <= edge_total == '0;
      freq_flag   <= edge_total > MONITOR_BITS'(LOCKED_COUNT + COUNT_LIMIT)
                  || edge_total < MONITOR_BITS'(LOCKED_COUNT - COUNT_LIMIT);
      phase_early <= early_total > MONITOR_BITS'(PHASE_MIDDLE);
    end

  // Register reads
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0] unused_wdata;
  logic [2:0] unused_phase;
  /* verilator lint_on UNUSEDSIGNAL */

  assign unused_wdata = reg_wdata[7:5];
  assign unused_phase = phase_sum[2:0];

  always_comb
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {3'b000, override_en, n};
      ADDR_STATUS:  reg_rdata = {2'b00, phase_early, freq_flag, no_clock, search_fail, lock_lost, lock};
      ADDR_BAND:    reg_rdata = {5'b00000, band};
      ADDR_FREQ_LO: reg_rdata = freq_count[7:0];
      ADDR_FREQ_HI: reg_rdata = {5'b00000, freq_count[10:8]};
      ADDR_PHASE:   reg_rdata = phase_sum[10:3];
      default:      reg_rdata = 8'h00;
    endcase

endmodule
