// Start-up offset search and threshold code of one lodtrim channel, in two gain ranges.
`timescale 1ns/1ps

module lodtrim_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       sleep,
  input  logic       low_gain,
  input  logic [4:0] thr,
  input  logic       cmp,
  output logic       trim_sign,
  output logic [4:0] trim_mag,
  output logic       search,
  output logic       awake,
  output logic       range_low,
  output logic       det_en,
  output logic       cal_done
);

  localparam logic [5:0] CODE_RESET = 6'd32;
  localparam logic [5:0] CODE_MAX   = 6'd63;
  localparam logic [4:0] THR_MAX    = 5'd24;   // full threshold for b_cal up to 39
  localparam logic [1:0] LAST_PHASE = 2'd2;    // settle, then two synchroniser clocks

  typedef enum logic [2:0] {IDLE, START, TRIAL, ADD, READY} state_t;

  function automatic logic [5:0] sign_magnitude(input logic [5:0] offset_binary);
    return {offset_binary[5], offset_binary[5] ? offset_binary[4:0] : ~offset_binary[4:0]};
  endfunction

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // These clear on the raw rst_n so that they already run during the two
  // clocks of reset release. A cal_en raised together with rst_n then starts
  // the search as early as one raised later, which keeps the 25 clock budget.
  logic [1:0] enable_sync;
  logic [1:0] cmp_sync;
  logic [1:0] sleep_sync;
  logic [1:0] range_sync;
  logic [1:0][4:0] thr_sync;
  logic       cmp_synced;
  logic       sleep_synced;
  logic       range_synced;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable_sync <= '0;
      cmp_sync    <= '0;
      sleep_sync  <= '0;
      range_sync  <= '0;
      thr_sync[0] <= '0;
      thr_sync[1] <= '0;
    end else begin
      enable_sync <= {enable_sync[0], cal_en};
      cmp_sync    <= {cmp_sync[0], cmp};
      sleep_sync  <= {sleep_sync[0], sleep};
      range_sync  <= {range_sync[0], low_gain};
      thr_sync[0] <= thr;
      thr_sync[1] <= thr_sync[0];
    end

  assign cmp_synced   = cmp_sync[1];
  assign sleep_synced = sleep_sync[1];
  assign range_synced = range_sync[1];

  // SECOND CMP SAMPLE
  // cmp is also sampled on the falling edge and re-timed on the next rising edge,
  // which leaves half a period to resolve. Light can only set cmp, and this sample
  // lies half a period after the rising-edge one, so a pulse shorter than that can
  // never make both read 1 where the dark channel reads 0.
  logic cmp_fall;
  logic cmp_fall_synced;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cmp_fall <= 1'b0;
    else        cmp_fall <= cmp;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cmp_fall_synced <= 1'b0;
    else        cmp_fall_synced <= cmp_fall;

  // CORE REGISTERS
  state_t          state, state_next;
  logic [1:0][5:0] b_cal;              // one code a range, index 1 the low range
  logic [1:0]      searched;           // range searched since reset
  logic [5:0]      sar, sar_next;      // b_cal of the selected range
  logic [5:0]      trial, trial_next;  // one-hot bit under test
  logic [1:0]      phase, phase_next;
  logic [4:0]      thr_held;           // last synchronised sample
  logic [4:0]      thr_loaded;
  logic            range_held;
  logic            range_loaded;
  logic            range_loaded_next;
  logic            range_low_next;
  logic            range_settling;     // first clock after a range change
  logic            enable_previous;
  logic            search_next;
  logic            awake_next;
  logic            det_en_next;
  logic            cal_done_next;
  logic [5:0]      code_next;

  assign sar = b_cal[range_low];

  // RANGE SELECTION
  // A loaded range change waits for the end of a running search. A request
  // that returns to the selected range before then leaves no trace.
  logic search_running;

  assign search_running = (state == START || state == TRIAL || state == ADD);
  assign range_low_next = search_running ? range_low : range_loaded;

  always_comb
    if (range_synced == range_held) range_loaded_next = range_held;
    else                            range_loaded_next = range_loaded;

  // THRESHOLD
  logic [4:0] thr_effective;
  logic [6:0] threshold_sum;
  logic [5:0] code_with_threshold;

  assign thr_effective       = (thr_loaded > THR_MAX) ? THR_MAX : thr_loaded;
  assign threshold_sum       = {1'b0, b_cal[range_low_next]} + {2'b00, thr_effective};
  assign code_with_threshold = (threshold_sum > {1'b0, CODE_MAX}) ? CODE_MAX : threshold_sum[5:0];

  // SEARCH SEQUENCE
  // cal_en searches the selected range. After the first cal_en since reset, a
  // change to a range not yet searched starts its search as well. cal_done stays
  // high across a change to a range already searched.
  logic enable_rise;
  logic range_unsearched;

  assign enable_rise      = enable_sync[1] & ~enable_previous;
  assign range_unsearched = (range_low_next != range_low) && !searched[range_low_next];

  always_comb begin
    state_next    = state;
    sar_next      = sar;
    trial_next    = trial;
    phase_next    = phase;
    search_next   = search;
    cal_done_next = cal_done;

    case (state)
      IDLE, READY:
        if (enable_rise || (state == READY && range_unsearched)) begin
          state_next    = START;
          cal_done_next = 1'b0;
        end else if (state == READY) begin
          cal_done_next = 1'b1;
        end

      START: begin
        state_next  = TRIAL;
        sar_next    = CODE_RESET;
        trial_next  = 6'b100000;
        phase_next  = '0;
        search_next = 1'b1;
      end

      TRIAL:
        if (phase != LAST_PHASE) begin
          phase_next = phase + 2'd1;
        end else begin
          phase_next = '0;

          // The bit stays only when both samples read 1. An unknown cmp takes
          // the else branch and clears it.
          if (cmp_synced && cmp_fall_synced) sar_next = sar;
          else                               sar_next = sar & ~trial;

          if (trial == 6'b000001) begin
            state_next  = ADD;
            search_next = 1'b0;
          end else begin
            trial_next = trial >> 1;
            sar_next   = sar_next | (trial >> 1);
          end
        end

      ADD:
        state_next = READY;

      default:
        state_next = IDLE;
    endcase
  end

  always_comb
    if (state == START || state == TRIAL) code_next = sar_next;
    else                                  code_next = code_with_threshold;

  // POWER SEQUENCE
  // det_en leaves one clock before awake falls and returns one clock after
  // awake rises, so the core's make-before-break switching is masked. A range
  // change masks det the same way: det_en falls as the change is loaded, the
  // range switches on the next clock and det_en returns two clocks later.
  logic hold_awake;
  logic range_hold;

  assign hold_awake = search_running
                   || (state_next == START || state_next == TRIAL || state_next == ADD);
  assign range_hold = (range_loaded_next != range_low) || range_settling;

  always_comb begin
    awake_next  = awake;
    det_en_next = det_en;

    if (hold_awake) begin
      awake_next  = 1'b1;
      det_en_next = 1'b0;
    end else if (sleep_synced) begin
      if (det_en) det_en_next = 1'b0;
      else        awake_next  = 1'b0;
    end else if (!awake) begin
      awake_next = 1'b1;
    end else if (range_hold) begin
      det_en_next = 1'b0;
    end else if (state == READY) begin
      det_en_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state                 <= IDLE;
      b_cal[0]              <= CODE_RESET;
      b_cal[1]              <= CODE_RESET;
      searched              <= '0;
      trial                 <= '0;
      phase                 <= '0;
      thr_held              <= '0;
      thr_loaded            <= '0;
      range_held            <= 1'b0;
      range_loaded          <= 1'b0;
      range_low             <= 1'b0;
      range_settling        <= 1'b0;
      enable_previous       <= 1'b0;
      {trim_sign, trim_mag} <= sign_magnitude(CODE_RESET);
      search                <= 1'b0;
      awake                 <= 1'b1;
      det_en                <= 1'b0;
      cal_done              <= 1'b0;
    end else begin
      state                 <= state_next;
      b_cal[range_low]      <= sar_next;
      trial                 <= trial_next;
      phase                 <= phase_next;
      enable_previous       <= enable_sync[1];
      if (state == ADD) searched[range_low] <= 1'b1;

      // A pin value is loaded only once two samples in a row agree.
      thr_held <= thr_sync[1];
      if (thr_sync[1] == thr_held) thr_loaded <= thr_held;
      range_held     <= range_synced;
      range_loaded   <= range_loaded_next;
      range_low      <= range_low_next;
      range_settling <= (range_low_next != range_low);

      if (state != IDLE) {trim_sign, trim_mag} <= sign_magnitude(code_next);
      search                <= search_next;
      awake                 <= awake_next;
      det_en                <= det_en_next;
      cal_done              <= cal_done_next;
    end

endmodule
