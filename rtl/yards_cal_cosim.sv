// Flat-vector wrapper of yards_cal for ngspice d_cosim (MSB first on both sides)

`timescale 1ns / 1ps

module yards_cal_cosim (
    input  logic [4:0] in_vector,
    output logic [8:0] out_vector
);

    logic [5:0] trim;
    logic       res_en;
    logic       bs;
    logic       cal_done;

    yards_cal cal (
        .CLK     (in_vector[0]),
        .BIT     (in_vector[1]),
        .WIN     (in_vector[3:2]),
        .RST_N   (in_vector[4]),
        .TRIM    (trim),
        .RES_EN  (res_en),
        .BS      (bs),
        .CAL_DONE(cal_done)
    );

    assign out_vector = {trim, res_en, bs, cal_done};

endmodule
