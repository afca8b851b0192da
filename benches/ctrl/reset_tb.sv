`timescale 1ns / 1ps

// every case has its own controller, so each one starts from the unknown power-up state
module reset_case #(
    parameter logic       IN_RESET = 1'bx,
    parameter logic       EN_AFTER = 1'b0,
    parameter logic [1:0] GAIN_AFTER = 2'd1
) (
    input  logic clk,
    output int   unknown_outputs,
    output bit   done
);

    localparam real PERIOD = 20.0;
    localparam int  WAKE_CYCLES = 25;

    logic       rst_n;
    logic       en;
    logic [1:0] gain;
    logic [4:0] wake_cycles;
    logic       pd;
    logic       sel1;
    logic       sel2;
    logic       sel4;
    logic       ready;

    babad_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .gain       (gain),
        .wake_cycles(wake_cycles),
        .pd         (pd),
        .sel1       (sel1),
        .sel2       (sel2),
        .sel4       (sel4),
        .ready      (ready)
    );

    task automatic check_one(input string name, input logic value, input string when);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            $display("unknown %s (%b) %s, inputs %b in reset, en %b and code %0d after", name, value, when,
                     IN_RESET, EN_AFTER, GAIN_AFTER);
        end
    endtask

    task automatic check(input string when);
        check_one("pd", pd, when);
        check_one("sel1", sel1, when);
        check_one("sel2", sel2, when);
        check_one("sel4", sel4, when);
        check_one("ready", ready, when);
    endtask

    initial begin
        unknown_outputs = 0;
        done = 1'b0;
        en = IN_RESET;
        gain = {2{IN_RESET}};
        wake_cycles = {5{IN_RESET}};

        #0.5 rst_n = 1'b0;
        #1.0 check("in reset before any clock edge");
        repeat (4) @(negedge clk);
        check("in reset after four clock edges");

        // release
        en = EN_AFTER;
        gain = GAIN_AFTER;
        wake_cycles = 5'(WAKE_CYCLES);
        @(posedge clk);
        #(0.3 * PERIOD);
        rst_n = 1'b1;

        for (int k = 1; k <= WAKE_CYCLES + 12; k++) begin
            @(negedge clk);
            check($sformatf("%0d edges after release", k));
        end
        done = 1'b1;
    end

endmodule

module reset_tb;

    logic clk = 1'b0;
    int   unknown [6];
    wire  [5:0] done;

    always #10 clk = !clk;

    // with en high after release, codes 0 and 2 move the select once pd has fallen, and 3 leaves it
    reset_case #(.IN_RESET(1'bx), .EN_AFTER(1'b0), .GAIN_AFTER(2'd2)) unknown_low  (.clk(clk), .unknown_outputs(unknown[0]), .done(done[0]));
    reset_case #(.IN_RESET(1'bx), .EN_AFTER(1'b1), .GAIN_AFTER(2'd0)) unknown_high (.clk(clk), .unknown_outputs(unknown[1]), .done(done[1]));
    reset_case #(.IN_RESET(1'b0), .EN_AFTER(1'b0), .GAIN_AFTER(2'd3)) low_low      (.clk(clk), .unknown_outputs(unknown[2]), .done(done[2]));
    reset_case #(.IN_RESET(1'b0), .EN_AFTER(1'b1), .GAIN_AFTER(2'd2)) low_high     (.clk(clk), .unknown_outputs(unknown[3]), .done(done[3]));
    reset_case #(.IN_RESET(1'b1), .EN_AFTER(1'b0), .GAIN_AFTER(2'd0)) high_low     (.clk(clk), .unknown_outputs(unknown[4]), .done(done[4]));
    reset_case #(.IN_RESET(1'b1), .EN_AFTER(1'b1), .GAIN_AFTER(2'd3)) high_high    (.clk(clk), .unknown_outputs(unknown[5]), .done(done[5]));

    initial begin
        wait (&done);
        $display("unknown_outputs = %0d", unknown[0] + unknown[1] + unknown[2] + unknown[3] + unknown[4] + unknown[5]);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "time-out before every case ran");
    end

endmodule
