// Packs the DWA ports into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module dwa_cosim (
    input  logic [7:0] stimulus,  // clk dec rst_n en even therm[2:0]
    output logic [9:0] response   // dout[2:0] first sel_d[2:0] sel[2:0]
);

    dwa dut (
        .clk   (stimulus[7]),
        .dec   (stimulus[6]),
        .rst_n (stimulus[5]),
        .en    (stimulus[4]),
        .even  (stimulus[3]),
        .therm (stimulus[2:0]),
        .dout  (response[9:7]),
        .sel   (response[2:0]),
        .sel_d (response[5:3]),
        .first (response[6])
    );

endmodule
