// The wake-up sequencer of kadwakebuffer enables the bias once power-down is
// released, waits WAIT_BIAS cycles, closes the output gate, waits WAIT_GATE
// cycles and raises RDY. The settling mode requested on FAST is synchronised
// beside the release and taken into FAST_EN as the bias comes on, so a change
// while awake waits for the next wake-up. PD and RST_N clear the outputs
// asynchronously, so the buffer sleeps even with the clock stopped, and their
// release passes a two-flop synchroniser before the sequence starts.

`timescale 1ns/1ps

module wake_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       fast,
    input  logic [7:0] wait_bias,
    input  logic [7:0] wait_gate,
    output logic       bias_en,
    output logic       gate_en,
    output logic       fast_en,
    output logic       rdy
);

    // state encoding, one bit for each output
    localparam logic [2:0] SLEEP  = 3'b000;
    localparam logic [2:0] BIAS   = 3'b001;
    localparam logic [2:0] SETTLE = 3'b011;
    localparam logic [2:0] READY  = 3'b111;

    logic       clear_n;
    logic [1:0] release_sync;
    logic [1:0] mode_sync;
    logic [2:0] state;
    logic [7:0] bias_count;
    logic [7:0] gate_count;

    assign clear_n = rst_n & ~pd;

    // release and mode synchronisers
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            release_sync <= 2'b00;
            mode_sync    <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            mode_sync    <= {mode_sync[0], fast};
        end
    end

    // A count of 0 or 1 leaves its state on the next edge, so 0 waits one cycle.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state      <= SLEEP;
            fast_en    <= 1'b0;
            bias_count <= 8'd0;
            gate_count <= 8'd0;
        end else begin
            case (state)
                SLEEP:
                    if (release_sync[1]) begin
                        state      <= BIAS;
                        fast_en    <= mode_sync[1];
                        bias_count <= wait_bias;
                    end
                BIAS:
                    if (bias_count <= 8'd1) begin
                        state      <= SETTLE;
                        gate_count <= wait_gate;
                    end else begin
                        bias_count <= bias_count - 8'd1;
                    end
                SETTLE:
                    if (gate_count <= 8'd1)
                        state <= READY;
                    else
                        gate_count <= gate_count - 8'd1;
                READY:
                    state <= READY;
                default:
                    state <= SLEEP;
            endcase
        end
    end

    // registered outputs
    assign bias_en = state[0];
    assign gate_en = state[1];
    assign rdy     = state[2];

endmodule
