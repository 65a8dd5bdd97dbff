// Production test sequencer. When test_en rises with the LO clock stopped, it asserts hold,
// waits for the baseband to settle, then forces each of the eight mixer switches on in turn
// (p0, p90, p180, p270, s0, s90, s180, s270) for a fixed dwell with idle gaps, and raises done.
// At most one force_sw line is ever high, and every output is a register.

`timescale 1ns / 1ps

module test_sequencer #(
    parameter int SETTLE_CYCLES = 8,
    parameter int DWELL_CYCLES  = 24,
    parameter int GAP_CYCLES    = 2
) (
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       test_en,
    output logic       hold,
    output logic [7:0] force_sw,
    output logic [2:0] index,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        DWELL,
        GAP,
        FINISHED
    } state_t;

    state_t     state;
    logic [4:0] count;

    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            index <= '0;
            hold  <= 1'b0;
            force_sw <= '0;
            done  <= 1'b0;
        end else if (!test_en) begin
            state <= IDLE;
            count <= '0;
            index <= '0;
            hold  <= 1'b0;
            force_sw <= '0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    hold  <= 1'b1;
                    count <= '0;
                    state <= SETTLE;
                end

                SETTLE: begin
                    if (count == 5'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        force_sw <= 8'b1 << index;
                        state <= DWELL;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                DWELL: begin
                    if (count == 5'(DWELL_CYCLES - 1)) begin
                        count <= '0;
                        force_sw <= '0;
                        state <= GAP;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                GAP: begin
                    if (count != 5'(GAP_CYCLES - 1)) begin
                        count <= count + 5'd1;
                    end else if (index == 3'd7) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        count <= '0;
                        index <= index + 3'd1;
                        force_sw <= 8'b1 << (index + 3'd1);
                        state <= DWELL;
                    end
                end

                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

endmodule
