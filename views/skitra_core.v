`timescale 1ns / 1ps

// analog macro, netlisted in spice/skitra_core.spice
(* blackbox *)
module skitra_core (
    input  wire rfin_p,
    input  wire rfin_n,
    input  wire en,
    input  wire tmode,
    input  wire trim0,
    input  wire trim1,
    input  wire trim2,
    input  wire trim3,
    input  wire bias_on,
    input  wire drive_on,
    inout  wire dp,
    inout  wire dn,
    input  wire rfout,
    output wire vdet,
    output wire vdet_ref,
    inout  wire vdd,
    inout  wire vdd_pa,
    inout  wire vss
);
endmodule
