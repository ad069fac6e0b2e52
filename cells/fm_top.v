// fm_top: the mixer macro as a black box for a digital netlist; the circuit is cells/fm_top.spice
(* blackbox *)
module fm_top (
    output wire ifp,
    output wire ifn,
    input  wire rfp,
    input  wire rfn,
    input  wire lop,
    input  wire lon,
    input  wire pd,
    input  wire iref,
    inout  wire vdd,
    inout  wire vss
);
endmodule
