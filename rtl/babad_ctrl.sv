`timescale 1ns / 1ps

module babad_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] gain,
    input  logic [4:0] wake_cycles,
    output logic       pd,
    output logic       sel1,
    output logic       sel2,
    output logic       sel4,
    output logic       ready
);

    logic       en_meta;
    logic       en_sync;
    logic       reset_done;
    logic [1:0] code;
    logic [2:0] wanted;
    logic [2:0] target;
    logic [2:0] selects;
    logic [2:0] next_selects;
    logic       changing;
    logic       make;
    logic       quiet;
    logic [4:0] count;
    logic [5:0] elapsed;

    // enable synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // power-down
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pd <= 1'b1;
        else
            pd <= !en_sync;
    end

    // gain code
    // held while the synchronised en is low, so that it loads its reset value again on the first edge after
    // release; a code applied in power-down is taken on the edge at which pd falls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 2'd1;
        else if (en_sync)
            code <= gain;
    end

    always_comb begin
        case (code)
            2'd0:    wanted = 3'b001;
            2'd1:    wanted = 3'b010;
            2'd2:    wanted = 3'b100;
            default: wanted = 3'b000;
        endcase
    end

    // make before break
    // target is the select that stays; while a second one is high the break is due on the next edge whatever
    // pd does. A make waits while pd is high and on the edge at which pd rises, so power-down never holds two
    assign selects = {sel4, sel2, sel1};
    assign changing = selects != target;
    assign make = en_sync && !pd && !changing && wanted != 3'b000 && wanted != target;

    always_comb begin
        if (changing)
            next_selects = target;
        else if (make)
            next_selects = selects | wanted;
        else
            next_selects = selects;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            target <= 3'b010;
        else if (make)
            target <= wanted;
    end

    // selects
    // reset sets sel2 at once and clears sel1 and sel4 only through reset_done, a register delay later, so that
    // a select stays high while reset is entered
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_done <= 1'b0;
        else
            reset_done <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sel2 <= 1'b1;
        else
            sel2 <= next_selects[1];
    end

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            sel1 <= 1'b0;
            sel4 <= 1'b0;
        end else begin
            sel1 <= next_selects[0];
            sel4 <= next_selects[2];
        end
    end

    // wake-up count
    // elapsed is the number of quiet periods (pd low, one select) at the coming edge, so ready rises exactly
    // wake_cycles periods after the later of the fall of pd and the fall of the old select (0 acts as 1)
    assign quiet = !pd && !changing;
    assign elapsed = {1'b0, count} + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (!quiet)
            count <= '0;
        else if (elapsed < {1'b0, wake_cycles})
            count <= elapsed[4:0];
    end

    // ready
    // cleared on the edge at which the synchronised en raises pd and on the edge at which a new select rises
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ready <= 1'b0;
        else
            ready <= en_sync && quiet && !make && elapsed >= {1'b0, wake_cycles};
    end

endmodule
