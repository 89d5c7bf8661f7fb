// Melora controller

`timescale 1ns / 1ps

module melora_ctrl #(
  parameter int FIRST_WAKE_CYCLES = 100_000
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic check,
  input  logic test_mode,
  input  logic dec,
  output logic pd,
  output logic pre,
  output logic det_en,
  output logic test_en,
  output logic ready,
  output logic pass,
  output logic done
);

  localparam int WAKE_CYCLES   = 20;
  localparam int SETTLE_CYCLES = 8;
  localparam int SAMPLE_CYCLES = 16;
  localparam int PASS_SAMPLES  = 14;
  localparam int COUNT_BITS    = $clog2(WAKE_CYCLES);
  localparam int HIGH_BITS     = $clog2(SAMPLE_CYCLES + 1);

  // first-wake count
  localparam bit FIRST_WAKE = FIRST_WAKE_CYCLES > 0;
  localparam int FIRST_BITS = FIRST_WAKE_CYCLES > 1 ? $clog2(FIRST_WAKE_CYCLES) : 1;
  localparam logic [FIRST_BITS-1:0] FIRST_LAST =
    FIRST_WAKE ? FIRST_BITS'(FIRST_WAKE_CYCLES - 1) : '0;

  if (FIRST_WAKE_CYCLES < 0)
    $error("FIRST_WAKE_CYCLES must not be negative");

  typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE} phase_t;

  phase_t                phase;
  logic [COUNT_BITS-1:0] count;
  logic [HIGH_BITS-1:0]  highs;
  logic [HIGH_BITS-1:0]  total;
  logic                  served;
  logic [FIRST_BITS-1:0] first_count;

  assign total = highs + dec;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd      <= 1'b1;
      pre     <= FIRST_WAKE;
      det_en  <= 1'b0;
      test_en <= 1'b0;
      ready   <= 1'b0;
      pass    <= 1'b0;
      done    <= 1'b0;
      phase   <= IDLE;
      count   <= '0;
      highs   <= '0;
      served  <= 1'b0;

      first_count <= '0;
    end else begin
      // clear the result when a new request arrives
      if (!check) begin
        served <= 1'b0;
      end else if (!served) begin
        pass <= 1'b0;
        done <= 1'b0;
      end

      // Hold pd high and ignore enable until the first-wake count ends. A
      // pending enable lowers pd a clock after pre falls, so that the gate
      // reference leaves its precharge before the blocks power up.
      if (pre) begin
        if (first_count == FIRST_LAST)
          pre <= 1'b0;
        else
          first_count <= first_count + 1'b1;
      end else if (!enable) begin
        // Raise pd only once det_en has fallen, a clock later, so that the
        // detector is never enabled with the analog blocks powered down.
        if (!det_en)
          pd <= 1'b1;
        det_en  <= 1'b0;
        test_en <= 1'b0;
        ready   <= 1'b0;
        phase   <= IDLE;
        count   <= '0;

        // requeue an interrupted check
        if (phase != IDLE)
          served <= 1'b0;
      end else if (pd) begin
        pd    <= 1'b0;
        count <= '0;
      end else begin
        test_en <= test_mode;
        det_en  <= test_mode || phase != IDLE;

        if (!ready) begin
          // count the wake-up
          if (count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
            ready <= 1'b1;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end else begin
          // run the detector check
          case (phase)
            IDLE: begin
              if (check && !served) begin
                phase  <= SETTLE;
                det_en <= 1'b1;
                served <= 1'b1;
                highs  <= '0;
              end
            end

            SETTLE: begin
              if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                phase <= SAMPLE;
                count <= '0;
              end else begin
                count <= count + 1'b1;
              end
            end

            // dec comes from the comparator's latch, which settles a few
            // hundred ps after the rising edge that made the decision. Each
            // edge here therefore samples the decision of the edge before.
            SAMPLE: begin
              highs <= total;
              if (count == COUNT_BITS'(SAMPLE_CYCLES - 1)) begin
                phase  <= IDLE;
                det_en <= test_mode;
                count  <= '0;
                pass   <= total >= HIGH_BITS'(PASS_SAMPLES);
                done   <= 1'b1;
              end else begin
                count <= count + 1'b1;
              end
            end

            default: phase <= IDLE;
          endcase
        end
      end
    end
  end

endmodule
