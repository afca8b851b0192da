`timescale 1ns / 1ps

module babad_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [4:0] wake_cycles,
    output logic       pd,
    output logic       ready
);

    logic       en_meta;
    logic       en_sync;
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

    // wake-up count
    // elapsed is the number of periods with pd low at the coming edge, so ready
    // rises exactly wake_cycles periods after pd falls (a setting of 0 acts as 1)
    assign elapsed = {1'b0, count} + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (pd)
            count <= '0;
        else if (elapsed < {1'b0, wake_cycles})
            count <= elapsed[4:0];
    end

    // ready
    // cleared on the edge at which the synchronised en raises pd
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ready <= 1'b0;
        else
            ready <= en_sync && !pd && elapsed >= {1'b0, wake_cycles};
    end

endmodule
