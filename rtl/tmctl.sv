// palm-phase test-mode controller

module tmctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       csn,
    input  logic       sck,
    input  logic       sdi,
    output logic       tm_short,
    output logic       atb_en,
    output logic [1:0] atb_sel
);

    localparam logic [7:0] KEY_FIRST  = 8'h5A;
    localparam logic [7:0] KEY_SECOND = 8'hC3;
    localparam logic [7:0] CMD_NORMAL = 8'h80;
    localparam logic [7:0] CMD_OUTP   = 8'h81;
    localparam logic [7:0] CMD_OUTN   = 8'h82;
    localparam logic [7:0] CMD_IBMON  = 8'h84;

    localparam logic [1:0] LOCKED   = 2'd0;
    localparam logic [1:0] ARMED    = 2'd1;
    localparam logic [1:0] UNLOCKED = 2'd2;

    // release the reset on the clock
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // synchronise the serial inputs
    // A third stage on csn and sck finds their edges. csn resets high to keep a
    // reset from looking like the end of a frame.
    logic [2:0] csn_pipe;
    logic [2:0] sck_pipe;
    logic [1:0] sdi_pipe;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            csn_pipe <= 3'b111;
            sck_pipe <= 3'b000;
            sdi_pipe <= 2'b00;
        end else begin
            csn_pipe <= {csn_pipe[1:0], csn};
            sck_pipe <= {sck_pipe[1:0], sck};
            sdi_pipe <= {sdi_pipe[0], sdi};
        end
    end

    logic selected;
    logic sck_rise;
    logic frame_end;

    assign selected  = !csn_pipe[1];
    assign sck_rise  = sck_pipe[1] && !sck_pipe[2];
    assign frame_end = csn_pipe[1] && !csn_pipe[2];

    // shift in the word and count its bits
    // The count stops at 9, enough to tell a long frame from a whole one.
    logic [7:0] shift;
    logic [3:0] bits;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            shift <= 8'h00;
            bits  <= 4'd0;
        end else if (!selected) begin
            bits <= 4'd0;
        end else if (sck_rise) begin
            shift <= {shift[6:0], sdi_pipe[1]};
            if (bits != 4'd9)
                bits <= bits + 4'd1;
        end
    end

    logic whole;

    assign whole = bits == 4'd8;

    // decode the key and the commands at the end of a frame
    // A first key word arms the key in either locked state, so 5A 5A C3 unlocks.
    logic [1:0] state;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= LOCKED;
            tm_short <= 1'b0;
            atb_en   <= 1'b0;
            atb_sel  <= 2'b00;
        end else if (frame_end) begin
            if (state == UNLOCKED && whole && shift == CMD_NORMAL) begin
                tm_short <= 1'b0;
                atb_en   <= 1'b0;
                atb_sel  <= 2'b00;
            end else if (state == UNLOCKED && whole && shift == CMD_OUTP) begin
                tm_short <= 1'b1;
                atb_en   <= 1'b1;
                atb_sel  <= 2'b00;
            end else if (state == UNLOCKED && whole && shift == CMD_OUTN) begin
                tm_short <= 1'b1;
                atb_en   <= 1'b1;
                atb_sel  <= 2'b01;
            end else if (state == UNLOCKED && whole && shift == CMD_IBMON) begin
                tm_short <= 1'b0;
                atb_en   <= 1'b1;
                atb_sel  <= 2'b10;
            end else begin
                tm_short <= 1'b0;
                atb_en   <= 1'b0;
                atb_sel  <= 2'b00;
                if (state != UNLOCKED && whole && shift == KEY_FIRST)
                    state <= ARMED;
                else if (state == ARMED && whole && shift == KEY_SECOND)
                    state <= UNLOCKED;
                else
                    state <= LOCKED;
            end
        end
    end

endmodule
