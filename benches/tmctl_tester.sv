// Tester port of tmctl for co-simulation
`timescale 1ns / 1ps

// din: clk, rst_n, command[1:0]; dout: tm_short, atb_en, atb_sel[1:0]
// A new command (0 normal, 1 outp, 2 outn, 3 bias monitor) is written once the
// clock runs; the key goes ahead of the first one. sck runs at clk/4.
module tmctl_tester (
    input  logic [3:0] din,
    output logic [3:0] dout
);

    logic clk;
    logic rst_n;
    logic [1:0] command;

    assign clk = din[0];
    assign rst_n = din[1];
    assign command = din[3:2];

    logic csn;
    logic sck;
    logic sdi;
    logic tm_short;
    logic atb_en;
    logic [1:0] atb_sel;

    tmctl controller (
        .clk(clk),
        .rst_n(rst_n),
        .csn(csn),
        .sck(sck),
        .sdi(sdi),
        .tm_short(tm_short),
        .atb_en(atb_en),
        .atb_sel(atb_sel)
    );

    assign dout = {atb_sel, atb_en, tm_short};

    function automatic logic [7:0] command_word(input logic [1:0] code);
        case (code)
            2'd1: command_word = 8'h81;
            2'd2: command_word = 8'h82;
            2'd3: command_word = 8'h84;
            default: command_word = 8'h80;
        endcase
    endfunction

    // queue of words to send
    logic [7:0] queue [0:2];
    logic [1:0] queued;
    logic [1:0] sent_command;
    logic       unlocked;

    // frame engine: 4 clocks a bit, csn low 4 clocks before the first bit and after the last
    logic [7:0] word;
    logic [6:0] step;
    logic       busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            csn <= 1'b1;
            sck <= 1'b0;
            sdi <= 1'b0;
            busy <= 1'b0;
            step <= 7'd0;
            word <= 8'h00;
            queued <= 2'd0;
            sent_command <= 2'd0;
            unlocked <= 1'b0;
        end else if (!busy && queued != 2'd0) begin
            word <= queue[0];
            queue[0] <= queue[1];
            queue[1] <= queue[2];
            queued <= queued - 2'd1;
            busy <= 1'b1;
            step <= 7'd0;
        end else if (!busy && command != sent_command) begin
            if (!unlocked) begin
                queue[0] <= 8'h5A;
                queue[1] <= 8'hC3;
                queue[2] <= command_word(command);
                queued <= 2'd3;
                unlocked <= 1'b1;
            end else begin
                queue[0] <= command_word(command);
                queued <= 2'd1;
            end
            sent_command <= command;
        end else if (busy) begin
            step <= step + 7'd1;
            if (step < 7'd4) begin
                csn <= 1'b0;
            end else if (step < 7'd36) begin
                sck <= step[1];
                if (step[1:0] == 2'd0)
                    sdi <= word[7 - ((step - 7'd4) >> 2)];
            end else if (step < 7'd40) begin
                sck <= 1'b0;
            end else if (step < 7'd44) begin
                csn <= 1'b1;
            end else begin
                busy <= 1'b0;
            end
        end
    end

endmodule
