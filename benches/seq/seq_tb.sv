`timescale 1ns / 1ps

module seq_tb;

    localparam int SETS = 6;

    int failures[SETS];
    int checks[SETS];
    bit done[SETS];

    // default counts, the shortest, one other set, and the largest sums allowed
    seq_check #(.N_HOLD(20), .N_SETTLE(30), .SEED(11)) default_counts (failures[0], checks[0], done[0]);
    seq_check #(.N_HOLD(1), .N_SETTLE(1), .SEED(12)) shortest (failures[1], checks[1], done[1]);
    seq_check #(.N_HOLD(7), .N_SETTLE(12), .SEED(13)) short_counts (failures[2], checks[2], done[2]);
    seq_check #(.N_HOLD(40), .N_SETTLE(30), .SEED(14)) longest (failures[3], checks[3], done[3]);
    seq_check #(.N_HOLD(1), .N_SETTLE(69), .SEED(15)) longest_settle (failures[4], checks[4], done[4]);
    seq_check #(.N_HOLD(69), .N_SETTLE(1), .SEED(16)) longest_hold (failures[5], checks[5], done[5]);

    initial begin
        int total_failures;
        int total_checks;
        for (int index = 0; index < SETS; index++) wait (done[index]);
        total_failures = 0;
        total_checks = 0;
        for (int index = 0; index < SETS; index++) begin
            total_failures += failures[index];
            total_checks += checks[index];
        end
        $display("checks = %0d", total_checks);
        $display("failures = %0d", total_failures);
        $finish;
    end

    initial begin
        #50ms;
        $fatal(1, "time-out");
    end

endmodule
