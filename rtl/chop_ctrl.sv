// Chopper sequencer and power-down for towchop, on vddd.
// en and hold pass through two-register synchronisers, and pd keeps the analog front end powered down
// while the synchronised en is low or rst_n is asserted. When en rises, pd falls one clock period before
// chop_en rises, and from then on, as after every exit from hold, settle stays high for SETTLE_PERIODS
// clock periods and ready rises READY_PERIODS periods after settle falls. The outputs are registered on
// the falling edge of clk, so they change only while clk is low, which is the start of the chopper's phase 1.
module chop_ctrl #(
    parameter int SETTLE_PERIODS = 8,
    parameter int READY_PERIODS = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic hold,
    output logic chop_en,
    output logic settle,
    output logic ready,
    output logic pd
);

    typedef enum logic [2:0] {
        IDLE,
        WAKING,
        SETTLING,
        WAITING,
        RUNNING,
        HELD
    } state_t;

    localparam int COUNT_BITS = $clog2(SETTLE_PERIODS > READY_PERIODS ? SETTLE_PERIODS : READY_PERIODS);

    logic [1:0] en_sync, hold_sync;
    logic en_s, hold_s;
    state_t state;
    logic [COUNT_BITS-1:0] count;

    // synchronisers
    // rst_n may be released at any time while en is low: every register then already holds its reset value.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= '0;
            hold_sync <= '0;
        end else begin
            en_sync <= {en_sync[0], en};
            hold_sync <= {hold_sync[0], hold};
        end
    end

    assign en_s = en_sync[1];
    assign hold_s = hold_sync[1];

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else if (!en_s) begin
            state <= IDLE;
            count <= '0;
        end else if (hold_s) begin
            state <= HELD;
            count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    state <= WAKING;
                    count <= '0;
                end
                WAKING, HELD: begin
                    state <= SETTLING;
                    count <= '0;
                end
                SETTLING: begin
                    if (count == COUNT_BITS'(SETTLE_PERIODS - 1)) begin
                        state <= WAITING;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                WAITING: begin
                    if (count == COUNT_BITS'(READY_PERIODS - 1)) begin
                        state <= RUNNING;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                default: begin
                    state <= RUNNING;
                    count <= '0;
                end
            endcase
        end
    end

    // outputs, falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chop_en <= 1'b0;
            settle <= 1'b1;
            ready <= 1'b0;
            pd <= 1'b1;
        end else begin
            chop_en <= state == SETTLING || state == WAITING || state == RUNNING;
            settle <= state == IDLE || state == WAKING || state == SETTLING;
            ready <= state == RUNNING;
            pd <= state == IDLE;
        end
    end

endmodule
