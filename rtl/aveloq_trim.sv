// ==============================================================================
// aveloq_trim.sv   Frequency count and trim search for the VCO
// ==============================================================================

`timescale 1ns/1ps

module aveloq_trim (
    input  logic       REF,
    input  logic       RST_N,
    input  logic       VCO,
    input  logic       START,
    input  logic       LOAD,
    input  logic [4:0] CODE_IN,
    output logic       EN_VCO,
    output logic [4:0] TRIM,
    output logic       DONE,
    output logic       ERROR,
    output logic       RANGE,
    output logic [4:0] CODE,
    output logic [7:0] COUNT
);

    localparam logic [4:0] CODE_RESET  = 5'd16;
    localparam logic [4:0] CODE_TOP    = 5'd31;
    localparam logic [4:0] BIT_FIRST   = 5'b10000;
    localparam logic [9:0] TARGET_X4   = 10'd807;
    localparam logic [9:0] RANGE_X4    = 10'd16;    // 2 % of 807
    localparam logic [7:0] COUNT_STALL = 8'd64;
    localparam logic [7:0] COUNT_FULL  = 8'd255;

    typedef enum logic [1:0] {
        PHASE_SAR,
        PHASE_EXTRA,
        PHASE_FINAL
    } phase_t;

    function automatic logic [9:0] distance(input logic [7:0] value);
        logic [9:0] scaled;
        scaled = {value, 2'b00};
        return (scaled > TARGET_X4) ? scaled - TARGET_X4 : TARGET_X4 - scaled;
    endfunction

    logic       reset_meta, reset_n;
    logic       busy;
    logic       loading;
    logic [3:0] step;
    logic       window;

    logic       start_sample, start_last;
    logic       load_sample, load_last;
    logic [4:0] code_in_sample;
    logic       start_request, load_request;

    logic       vco_half;
    logic       window_meta, window_sync, window_last;
    logic [7:0] count;
    logic       close_toggle;
    logic       toggle_ref;

    phase_t          phase;
    logic [4:0]      bit_mask;
    logic [4:0][4:0] trial_code;
    logic [4:0][7:0] trial_count;
    logic [4:0]      trial_valid;

    // ==========================================================================
    // Reset synchroniser
    // ==========================================================================

    always_ff @(posedge REF or negedge RST_N)
        if (!RST_N) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // ==========================================================================
    // VCO/2 counter
    // ==========================================================================

    // This side is reset by EN_VCO low rather than by reset_n. EN_VCO rises
    // before the ring starts, so the release is safe, and its fall from
    // unknown gives d_cosim a reset edge when RST_N is already low at time 0.
    always_ff @(posedge VCO or negedge EN_VCO)
        if (!EN_VCO) vco_half <= 1'b0;
        else         vco_half <= ~vco_half;

    // The count is restarted when the synchronised window opens and then held,
    // and close_toggle flips one cycle after the last count, when it is final.
    always_ff @(posedge vco_half or negedge EN_VCO)
        if (!EN_VCO) begin
            window_meta  <= 1'b0;
            window_sync  <= 1'b0;
            window_last  <= 1'b0;
            count        <= 8'd0;
            close_toggle <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            window_last <= window_sync;

            if (window_sync && !window_last)
                count <= 8'd1;
            else if (window_sync && count != COUNT_FULL)
                count <= count + 8'd1;

            if (!window_sync && window_last)
                close_toggle <= ~close_toggle;
        end

    // ==========================================================================
    // REF rising edge: sequence and window
    // ==========================================================================

    assign start_request = start_sample && !start_last;
    assign load_request  = load_sample && !load_last;

    always_ff @(posedge REF or negedge reset_n)
        if (!reset_n) begin
            busy    <= 1'b0;
            loading <= 1'b0;
            step    <= 4'd0;
            window  <= 1'b0;
            EN_VCO  <= 1'b0;
        end else if ((!busy || DONE) && (start_request || load_request)) begin
            busy    <= 1'b1;
            loading <= !start_request;
            step    <= 4'd0;
            window  <= 1'b0;
            EN_VCO  <= 1'b1;
        end else if (busy && DONE) begin
            busy   <= 1'b0;
            window <= 1'b0;
        end else if (busy) begin
            step   <= step + 4'd1;
            window <= !step[0];
        end

    // ==========================================================================
    // REF falling edge: codes and decisions
    // ==========================================================================

    logic       window_seen;
    logic       stalled;
    logic       below_target;
    logic [4:0] result_next;
    logic [4:0] base_code, above_code;
    logic       base_found, above_found;
    logic [7:0] base_count, above_count;
    logic [4:0] chosen_code;

    // A window counts only if close_toggle has flipped since the last one. A
    // ring so slow that the toggle moves near this edge also counts below 64,
    // so stalled is set whichever way that sample resolves.
    assign window_seen  = close_toggle != toggle_ref;
    assign stalled      = !window_seen || count < COUNT_STALL;
    assign below_target = {count, 2'b00} < TARGET_X4;
    assign result_next  = below_target ? TRIM : (TRIM & ~bit_mask);

    // Result and upper neighbour from stored trials
    always_comb begin
        base_code   = (phase == PHASE_EXTRA) ? 5'd0 : result_next;
        above_code  = base_code + 5'd1;
        base_found  = 1'b0;
        base_count  = 8'd0;
        above_found = 1'b0;
        above_count = 8'd0;

        for (int i = 0; i < 5; i++) begin
            if (trial_valid[i] && trial_code[i] == base_code) begin
                base_found = 1'b1;
                base_count = trial_count[i];
            end
            if (trial_valid[i] && trial_code[i] == above_code) begin
                above_found = 1'b1;
                above_count = trial_count[i];
            end
        end

        if (TRIM == base_code) begin
            base_found = 1'b1;
            base_count = count;
        end
        if (TRIM == above_code) begin
            above_found = 1'b1;
            above_count = count;
        end

        if (base_code != CODE_TOP && above_found &&
            distance(above_count) < distance(base_count))
            chosen_code = above_code;
        else
            chosen_code = base_code;
    end

    // START, LOAD and CODE_IN get one flop each on this edge and are used at the
    // next rising edge, which leaves half a REF period for metastability to
    // resolve. CODE_IN must be stable before LOAD rises. The START and LOAD
    // flops reset high, so a request held through reset is not taken as an edge.
    always_ff @(negedge REF or negedge reset_n)
        if (!reset_n) begin
            start_sample   <= 1'b1;
            start_last     <= 1'b1;
            load_sample    <= 1'b1;
            load_last      <= 1'b1;
            code_in_sample <= 5'd0;
            toggle_ref     <= 1'b0;
            phase          <= PHASE_SAR;
            bit_mask       <= 5'd0;
            trial_code     <= '0;
            trial_count    <= '0;
            trial_valid    <= 5'd0;
            TRIM           <= CODE_RESET;
            CODE           <= CODE_RESET;
            COUNT          <= 8'd0;
            DONE           <= 1'b0;
            ERROR          <= 1'b0;
            RANGE          <= 1'b0;
        end else begin
            start_sample   <= START;
            start_last     <= start_sample;
            load_sample    <= LOAD;
            load_last      <= load_sample;
            code_in_sample <= CODE_IN;

            if (busy && step == 4'd0) begin
                DONE        <= 1'b0;
                ERROR       <= 1'b0;
                RANGE       <= 1'b0;
                toggle_ref  <= close_toggle;
                trial_valid <= 5'd0;
                if (loading) begin
                    TRIM  <= code_in_sample;
                    CODE  <= code_in_sample;
                    phase <= PHASE_FINAL;
                end else begin
                    TRIM     <= CODE_RESET;
                    bit_mask <= BIT_FIRST;
                    phase    <= PHASE_SAR;
                end

            end else if (busy && !DONE && !step[0]) begin
                toggle_ref <= close_toggle;
                CODE       <= TRIM;
                COUNT      <= window_seen ? count : 8'd0;

                if (stalled) begin
                    ERROR <= 1'b1;
                    DONE  <= 1'b1;
                end else begin
                    case (phase)
                        PHASE_SAR: begin
                            for (int i = 0; i < 5; i++)
                                if (bit_mask[i]) begin
                                    trial_code[i]  <= TRIM;
                                    trial_count[i] <= count;
                                    trial_valid[i] <= 1'b1;
                                end
                            if (!bit_mask[0]) begin
                                TRIM     <= result_next | (bit_mask >> 1);
                                bit_mask <= bit_mask >> 1;
                            end else if (!base_found) begin
                                TRIM  <= 5'd0;
                                phase <= PHASE_EXTRA;
                            end else begin
                                TRIM  <= chosen_code;
                                phase <= PHASE_FINAL;
                            end
                        end
                        PHASE_EXTRA: begin
                            TRIM  <= chosen_code;
                            phase <= PHASE_FINAL;
                        end
                        default: begin
                            DONE  <= 1'b1;
                            RANGE <= !loading && distance(count) > RANGE_X4;
                        end
                    endcase
                end
            end
        end

endmodule
