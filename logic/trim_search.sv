// ------------------------------------------------------------------
// trim_search.sv   successive-approximation offset-trim search
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_search #(
    parameter int TAPS   = 15,
    parameter int BITS   = 3,
    parameter int SETTLE = 4,   // conversions skipped after a code change: latency 1, input and dout 2, spare 1
    parameter int VOTES  = 5    // odd, so that a majority exists
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // tester
    input  logic                 start,        // one cycle: search comparator `tap`
    input  logic [3:0]           tap,          // 1..TAPS
    input  logic                 load,         // one cycle: take load_codes
    input  logic [BITS*TAPS-1:0] load_codes,
    output logic                 busy,
    output logic                 done,         // high from a search's end to the next start or load
    output logic                 bad_tap,      // the last start named no comparator

    // macro
    input  logic [3:0]           dout,
    output logic [BITS*TAPS-1:0] trim
);

    localparam logic [BITS-1:0] RESET_CODE = BITS'(1) << (BITS - 1);
    localparam int COUNT_W = $clog2(SETTLE + VOTES + 1);
    localparam int VOTE_W  = $clog2(VOTES + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, VOTING} state_t;

    state_t              state;
    logic [3:0]          k;
    logic [$clog2(BITS+1)-1:0] bit_index;
    logic [COUNT_W-1:0]  count;
    logic [VOTE_W-1:0]   above;
    logic [BITS-1:0]     code;

    // ---- the decision ------------------------------------------------------------------------------------
    // dout is Gray: code(dout) >= k means vin read above comparator k's threshold. An undecided comparator
    // gives k - 1 or k, either of which is a valid vote.
    wire [3:0] binary = {dout[3], ^dout[3:2], ^dout[3:1], ^dout[3:0]};
    wire reads_above = binary >= k;

    // ---- comparator k's field of trim -----------------------------------------------------------------------
    always_comb begin
        code = '0;
        for (int b = 0; b < BITS; b++)
            code[b] = trim[BITS * (k - 1) + b];
    end

    // keep the trial bit while vin reads above the threshold, by majority of the votes
    logic [BITS-1:0] kept;
    always_comb begin
        kept = code;
        if (2 * (int'(above) + int'(reads_above)) <= VOTES)
            kept[bit_index] = 1'b0;
    end

    task automatic put_code(input logic [BITS-1:0] value);
        for (int b = 0; b < BITS; b++)
            trim[BITS * (k - 1) + b] <= value[b];
    endtask

    // ---- sequencer -------------------------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            trim      <= {TAPS{RESET_CODE}};
            k         <= 4'd1;
            bit_index <= '0;
            count     <= '0;
            above     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            bad_tap   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (load) begin
                        trim <= load_codes;
                        done <= 1'b0;
                    end else if (start) begin
                        done <= 1'b0;
                        if (tap >= 1 && tap <= TAPS) begin
                            // trial MSB, the lower bits cleared
                            k         <= tap;
                            for (int b = 0; b < BITS; b++)
                                trim[BITS * (tap - 1) + b] <= (b == BITS - 1);
                            bit_index <= BITS - 1;
                            count     <= '0;
                            above     <= '0;
                            busy      <= 1'b1;
                            bad_tap   <= 1'b0;
                            state     <= SETTLING;
                        end else begin
                            bad_tap   <= 1'b1;
                        end
                    end
                end

                SETTLING: begin
                    if (count == SETTLE - 1) begin
                        count <= '0;
                        state <= VOTING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                VOTING: begin
                    if (count == VOTES - 1) begin
                        if (bit_index == 0) begin
                            put_code(kept);
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            put_code(kept | (BITS'(1) << (bit_index - 1)));
                            bit_index <= bit_index - 1'b1;
                            count     <= '0;
                            above     <= '0;
                            state     <= SETTLING;
                        end
                    end else begin
                        count <= count + 1'b1;
                        above <= above + reads_above;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
