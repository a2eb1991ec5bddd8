.subckt core vdd vss inp inn out ibias vref dec decb code0 code1 code2 code3 code4 code5 code6
xamp vdd vss inp inn out ibias dec decb d1 d2 opamp
xref vdd vss vref ibias vbp trimref
xdac vdd vss code0 code1 code2 code3 code4 code5 code6 dec d1 d2 vbp ibias trimdac
.ends core
