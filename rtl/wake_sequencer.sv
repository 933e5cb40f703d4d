// Wake sequencer

module wake_sequencer #(
    parameter int COUNT = 6
) (
    input  logic clk_ref,
    input  logic enable,
    input  logic reset_n,
    output logic ready,
    output logic run,
    output logic run_b,
    output logic kick_b
);

    localparam int LAST = COUNT - 3;
    localparam int WIDTH = (LAST > 1) ? $clog2(LAST + 1) : 1;

    logic             awake;
    logic             clear_n;
    logic             clock;
    logic [1:0]       sync;
    logic [WIDTH-1:0] edges;

    // Check the count
    if (COUNT < 4) begin : g_count_check
        $error("COUNT must be at least 4, so that ready follows kick_b");
    end

    // Combine enable and reset_n
    sg13g2_and2_2 u_awake (.X(awake), .A(enable), .B(reset_n));

    // Drive the park switches
    sg13g2_buf_8 u_run (.X(run), .A(awake));
    sg13g2_inv_8 u_run_b (.Y(run_b), .A(awake));

    // Drive the clears and the clock gate
    // The gate opens on the same net that releases the clears, so that no
    // edge reaches a flop still held in reset.
    sg13g2_buf_2 u_clear (.X(clear_n), .A(awake));
    sg13g2_lgcp_1 u_clock_gate (.GCLK(clock), .CLK(clk_ref), .GATE(clear_n));

    // Synchronise the clear release
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) sync <= '0;
        else sync <= {sync[0], 1'b1};
    end

    // Release the start hold
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) kick_b <= 1'b0;
        else kick_b <= sync[1];
    end

    // Count edges after the synchroniser
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) edges <= '0;
        else if (sync[1] && edges != WIDTH'(LAST)) edges <= edges + 1'b1;
    end

    // Raise ready
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) ready <= 1'b0;
        else ready <= (edges == WIDTH'(LAST));
    end

endmodule
