// Ring settling model

`timescale 1ns/1ps

module ring_settle_model #(
    parameter real SETTLE_NS = 74.1
) (
    input  wire  run,
    output logic settled
);

    initial settled = 1'b0;

    // Settle after SETTLE_NS of run high, and restart on every change of run
    always begin
        settled = 1'b0;
        wait (run === 1'b1);
        fork : settle
            begin
                #(SETTLE_NS);
                settled = 1'b1;
            end
            @(run);
        join_any
        disable settle;
        if (settled) @(run);
    end

endmodule
