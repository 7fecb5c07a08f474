// Chopper phase generator

module chopgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim,
    output logic       p1,
    output logic       p1b,
    output logic       p2,
    output logic       p2b,
    output logic       q1,
    output logic       q1b,
    output logic       q2,
    output logic       q2b,
    output logic       rs,
    output logic       rsb,
    output logic [4:0] tr,
    output logic [4:0] trb
);

    localparam int GapCells = 7;

    logic       clk_n;
    logic       clk_buf;
    logic [4:0] settle;
    logic       run;
    logic       p1_n;
    logic       p2_n;
    logic [GapCells:0] p1b_late;
    logic [GapCells:0] p2b_late;

    // Square up the clock
    // Both phase gates and the run flop see the same threshold crossing,
    // because clk arrives with slow edges.
    (* keep *) sg13g2_inv_1 u_clk_inv (.Y(clk_n), .A(clk));
    (* keep *) sg13g2_inv_1 u_clk_buf (.Y(clk_buf), .A(clk_n));

    // Synchronise reset release and count settling periods
    // Five stages hold rs for at least four full periods wherever rst_n rises.
    always_ff @(posedge clk_buf or negedge rst_n) begin
        if (!rst_n)
            settle <= '0;
        else
            settle <= {settle[3:0], 1'b1};
    end

    assign rs  = ~settle[4];
    assign rsb = settle[4];

    // Start chopping on a falling clock edge
    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n)
            run <= 1'b0;
        else
            run <= settle[4];
    end

    // Gate each phase with the delayed complement of the other
    (* keep *) sg13g2_nand3_1 u_p1_gate (.Y(p1_n), .A(run), .B(clk_n),   .C(p2b_late[GapCells]));
    (* keep *) sg13g2_nand3_1 u_p2_gate (.Y(p2_n), .A(run), .B(clk_buf), .C(p1b_late[GapCells]));

    // Drive the input chopper phases
    // The feedback is taken from p1b and p2b, so the gap covers the output inverters.
    (* keep *) sg13g2_inv_1 u_p1_drv  (.Y(p1),  .A(p1_n));
    (* keep *) sg13g2_inv_1 u_p1b_drv (.Y(p1b), .A(p1));
    (* keep *) sg13g2_inv_1 u_p2_drv  (.Y(p2),  .A(p2_n));
    (* keep *) sg13g2_inv_1 u_p2b_drv (.Y(p2b), .A(p2));

    // Delay the feedback by the non-overlap gap
    assign p1b_late[0] = p1b;
    assign p2b_late[0] = p2b;

    for (genvar i = 0; i < GapCells; i++) begin : gap
        (* keep *) sg13g2_dlygate4sd2_1 u_p1_dly (.X(p1b_late[i + 1]), .A(p1b_late[i]));
        (* keep *) sg13g2_dlygate4sd2_1 u_p2_dly (.X(p2b_late[i + 1]), .A(p2b_late[i]));
    end

    // Drive the output chopper phases alongside the input chopper
    // q1 and q2 switch only at clk edges, so they share the p lines' gap. The
    // blanking window is applied by switches in chop_out, because a gate here
    // switching at the timer's crossing made the solver stop.
    (* keep *) sg13g2_inv_1 u_q1_drv  (.Y(q1),  .A(p1_n));
    (* keep *) sg13g2_inv_1 u_q1b_drv (.Y(q1b), .A(q1));
    (* keep *) sg13g2_inv_1 u_q2_drv  (.Y(q2),  .A(p2_n));
    (* keep *) sg13g2_inv_1 u_q2b_drv (.Y(q2b), .A(q2));

    // Buffer the trim code
    for (genvar i = 0; i < 5; i++) begin : trim_drv
        (* keep *) sg13g2_buf_1 u_tr  (.X(tr[i]),  .A(trim[i]));
        (* keep *) sg13g2_inv_1 u_trb (.Y(trb[i]), .A(trim[i]));
    end

endmodule
