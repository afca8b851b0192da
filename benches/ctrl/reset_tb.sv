`timescale 1ns / 1ps

// every case has its own controller, so each one starts from the unknown power-up state
module reset_case #(
    parameter logic IN_RESET = 1'bx,
    parameter logic EN_AFTER = 1'b0
) (
    input  logic clk,
    output int   unknown_outputs,
    output bit   done
);

    localparam real PERIOD = 20.0;
    localparam int  WAKE_CYCLES = 25;

    logic       rst_n;
    logic       en;
    logic [4:0] wake_cycles;
    logic       pd;
    logic       ready;

    babad_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .wake_cycles(wake_cycles),
        .pd         (pd),
        .ready      (ready)
    );

    task automatic check(input string when);
        if (pd !== 1'b0 && pd !== 1'b1) begin
            unknown_outputs++;
            $display("unknown pd (%b) %s, inputs %b in reset, en %b after", pd, when, IN_RESET, EN_AFTER);
        end
        if (ready !== 1'b0 && ready !== 1'b1) begin
            unknown_outputs++;
            $display("unknown ready (%b) %s, inputs %b in reset, en %b after", ready, when, IN_RESET, EN_AFTER);
        end
    endtask

    initial begin
        unknown_outputs = 0;
        done = 1'b0;
        en = IN_RESET;
        wake_cycles = {5{IN_RESET}};

        #0.5 rst_n = 1'b0;
        #1.0 check("in reset before any clock edge");
        repeat (4) @(negedge clk);
        check("in reset after four clock edges");

        // release
        en = EN_AFTER;
        wake_cycles = 5'(WAKE_CYCLES);
        @(posedge clk);
        #(0.3 * PERIOD);
        rst_n = 1'b1;

        for (int k = 1; k <= WAKE_CYCLES + 8; k++) begin
            @(negedge clk);
            if (k <= 5 || k % 8 == 0 || k == WAKE_CYCLES + 8)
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

    reset_case #(.IN_RESET(1'bx), .EN_AFTER(1'b0)) unknown_low  (.clk(clk), .unknown_outputs(unknown[0]), .done(done[0]));
    reset_case #(.IN_RESET(1'bx), .EN_AFTER(1'b1)) unknown_high (.clk(clk), .unknown_outputs(unknown[1]), .done(done[1]));
    reset_case #(.IN_RESET(1'b0), .EN_AFTER(1'b0)) low_low      (.clk(clk), .unknown_outputs(unknown[2]), .done(done[2]));
    reset_case #(.IN_RESET(1'b0), .EN_AFTER(1'b1)) low_high     (.clk(clk), .unknown_outputs(unknown[3]), .done(done[3]));
    reset_case #(.IN_RESET(1'b1), .EN_AFTER(1'b0)) high_low     (.clk(clk), .unknown_outputs(unknown[4]), .done(done[4]));
    reset_case #(.IN_RESET(1'b1), .EN_AFTER(1'b1)) high_high    (.clk(clk), .unknown_outputs(unknown[5]), .done(done[5]));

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
