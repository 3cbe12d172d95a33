// Conversion controller
`timescale 1ns / 1ps

module cdc_ctrl #(
    parameter int SETTLE_STEPS = 4,
    parameter int RESTART_STEPS = 12,
    parameter int CALIBRATE_STEPS = 16,
    parameter int CHARGE_STEPS = 1,
    parameter int MAX_STEPS = 255,
    parameter int ASSEMBLE_STEPS = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ref_sel,

    input  logic        lead,
    input  logic        hit,
    input  logic        ovf,
    input  logic        corr,
    input  logic [6:0]  turns,
    input  logic [14:0] tdc_q,

    output logic        step,
    output logic        tdc_clr,
    output logic        s_sense,
    output logic        s_cref,
    output logic        s_vref,
    output logic        s_chg,

    output logic [7:0]  count,
    output logic [7:0]  fine,
    output logic        done
);

    typedef enum logic [2:0] {
        SETTLE    = 3'd0,
        CALIBRATE = 3'd1,
        CHARGE    = 3'd2,
        DISCHARGE = 3'd3,
        ASSEMBLE  = 3'd4
    } phase_t;

    typedef enum logic [1:0] {
        NORMAL = 2'd0,
        OVER   = 2'd1,
        UNDER  = 2'd2
    } outcome_t;

    // Synchronise reset release and the reference select
    logic [1:0] reset_sync;
    logic [1:0] reference_sync;
    logic       running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign running = reset_sync[1];

    always_ff @(posedge clk or negedge running) begin
        if (!running)
            reference_sync <= 2'b00;
        else
            reference_sync <= {reference_sync[0], ref_sel};
    end

    // Decode the TDC reading
    logic [11:0] reading;
    logic        valid;
    logic        ahead;
    logic        fault;

    cdc_tdc_decode decoder (
        .q       (tdc_q),
        .turns   (turns),
        .corr    (corr),
        .reading (reading)
    );

    // The early edge led, a stop came and the counter did not wrap
    assign valid = lead & hit & ~ovf;
    // The signal edge led: Vcx is still above Vearly
    assign ahead = ~lead & hit & ~ovf;
    assign fault = ~valid & ~ahead;

    // Sequencer, the only free-running group
    phase_t     phase;
    outcome_t   outcome;
    logic [7:0] steps;
    logic       long_settle;
    logic       reference;
    logic       sample;
    logic       change;
    logic       settle_last;
    logic       crossing;
    logic       finish;

    logic [15:0] sum;
    logic        calibrated;
    logic [11:0] previous;
    logic        previous_valid;
    logic [3:0]  remaining;

    assign sample      = step;
    assign change      = reference_sync[1] != reference;
    assign settle_last = phase == SETTLE && steps == 8'(long_settle ? RESTART_STEPS - 1 : SETTLE_STEPS - 1);
    assign crossing    = valid && {reading, 4'b0000} > sum;
    assign finish      = sample && !change && phase == ASSEMBLE && steps == 8'(ASSEMBLE_STEPS - 1);

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            step        <= 1'b0;
            phase       <= SETTLE;
            outcome     <= NORMAL;
            steps       <= '0;
            long_settle <= 1'b1;
            reference   <= 1'b0;
            done        <= 1'b0;
        end else begin
            step <= ~step;
            done <= finish;

            if (sample && change) begin
                // Abort on a new input and settle it from the start
                reference   <= reference_sync[1];
                phase       <= SETTLE;
                steps       <= '0;
                long_settle <= 1'b1;
            end else if (sample) begin
                steps <= steps + 8'd1;
                case (phase)
                    SETTLE: begin
                        if (settle_last) begin
                            phase       <= CALIBRATE;
                            steps       <= '0;
                            long_settle <= 1'b0;
                        end
                    end

                    CALIBRATE: begin
                        if (steps == 8'(CALIBRATE_STEPS - 1)) begin
                            steps <= '0;
                            if (calibrated && valid) begin
                                phase   <= CHARGE;
                                outcome <= NORMAL;
                            end else begin
                                phase   <= ASSEMBLE;
                                outcome <= UNDER;
                            end
                        end
                    end

                    CHARGE: begin
                        if (steps == 8'(CHARGE_STEPS - 1)) begin
                            phase <= DISCHARGE;
                            steps <= '0;
                        end
                    end

                    DISCHARGE: begin
                        if (fault || crossing || steps == 8'(MAX_STEPS - 1)) begin
                            phase <= ASSEMBLE;
                            steps <= '0;
                            if (fault || !crossing || !previous_valid)
                                outcome <= OVER;
                        end
                    end

                    ASSEMBLE: begin
                        if (steps == 8'(ASSEMBLE_STEPS - 1)) begin
                            phase <= SETTLE;
                            steps <= '0;
                        end
                    end

                    default: begin
                        phase <= SETTLE;
                        steps <= '0;
                    end
                endcase
            end
        end
    end

    // Clock gates per phase
    logic calibrate_clk;
    logic discharge_clk;
    logic divide_clk;
    logic result_clk;
    logic load;

    assign load = sample && !change && phase == DISCHARGE && crossing;

    cdc_clock_gate calibrate_gate (
        .clk       (clk),
        .enable    (sample && (settle_last || phase == CALIBRATE)),
        .gated_clk (calibrate_clk)
    );

    cdc_clock_gate discharge_gate (
        .clk       (clk),
        .enable    (sample && (phase == CHARGE || phase == DISCHARGE)),
        .gated_clk (discharge_clk)
    );

    cdc_clock_gate divide_gate (
        .clk       (clk),
        .enable    (load || (phase == ASSEMBLE && remaining != 0)),
        .gated_clk (divide_clk)
    );

    cdc_clock_gate result_gate (
        .clk       (clk),
        .enable    (finish),
        .gated_clk (result_clk)
    );

    // Sum the calibration readings; out1 is sum/16
    always_ff @(posedge calibrate_clk or negedge running) begin
        if (!running) begin
            sum        <= '0;
            calibrated <= 1'b0;
        end else if (phase == SETTLE) begin
            sum        <= '0;
            calibrated <= 1'b1;
        end else if (valid) begin
            sum <= sum + 16'(reading);
        end else begin
            calibrated <= 1'b0;
        end
    end

    // Keep the last discharge reading and the crossing step
    logic [7:0] crossing_step;

    always_ff @(posedge discharge_clk or negedge running) begin
        if (!running) begin
            previous       <= '0;
            previous_valid <= 1'b0;
            crossing_step  <= '0;
        end else if (phase == CHARGE) begin
            previous       <= '0;
            previous_valid <= 1'b0;
        end else begin
            previous       <= reading;
            previous_valid <= valid;
            crossing_step  <= steps;
        end
    end

    // Divide (out1 - r[m-1]) by (r[m] - r[m-1]), eight quotient bits
    logic [16:0] remainder;
    logic [16:0] divisor;
    logic [7:0]  quotient;
    logic [17:0] shifted;

    assign shifted = {remainder, 1'b0};

    always_ff @(posedge divide_clk or negedge running) begin
        if (!running) begin
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            remaining <= '0;
        end else if (load) begin
            remainder <= 17'(sum) - 17'({previous, 4'b0000});
            divisor   <= 17'({reading, 4'b0000}) - 17'({previous, 4'b0000});
            quotient  <= '0;
            remaining <= 4'd8;
        end else begin
            if (shifted >= 18'(divisor)) begin
                remainder <= 17'(shifted - 18'(divisor));
                quotient  <= {quotient[6:0], 1'b1};
            end else begin
                remainder <= 17'(shifted);
                quotient  <= {quotient[6:0], 1'b0};
            end
            remaining <= remaining - 4'd1;
        end
    end

    // Latch the result at done
    always_ff @(posedge result_clk or negedge running) begin
        if (!running) begin
            count <= '0;
            fine  <= '0;
        end else begin
            case (outcome)
                NORMAL: begin
                    count <= crossing_step;
                    fine  <= quotient;
                end
                OVER: begin
                    count <= 8'hff;
                    fine  <= 8'hff;
                end
                default: begin
                    count <= 8'h00;
                    fine  <= 8'h00;
                end
            endcase
        end
    end

    // Mux controls move on the falling edge
    logic charge_half;

    assign charge_half = phase == CHARGE && step;

    always_ff @(negedge clk or negedge running) begin
        if (!running) begin
            s_sense <= 1'b0;
            s_cref  <= 1'b0;
            s_vref  <= 1'b0;
            s_chg   <= 1'b0;
        end else begin
            s_sense <= ~reference;
            s_cref  <= reference;
            s_vref  <= phase == SETTLE || phase == CALIBRATE;
            s_chg   <= charge_half;
        end
    end

    // Clear the TDC in the low clock phase after each sample; hold it clear when disarmed
    logic clk_inverted;
    logic clear_pulse;
    logic armed;

    assign clk_inverted = ~clk;
    assign armed        = phase == CALIBRATE || phase == DISCHARGE;

    cdc_clock_gate clear_gate (
        .clk       (clk_inverted),
        .enable    (~step),
        .gated_clk (clear_pulse)
    );

    assign tdc_clr = ~running | ~armed | clear_pulse;

endmodule
