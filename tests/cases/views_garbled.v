`timescale 1ns / 1ps

module skitra_core (
    input  wire rfin_p,
    input  wire rfin_n
    input  wire en
endmodule
