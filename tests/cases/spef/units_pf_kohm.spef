// Capacitance in PF and resistance in KOHM, one value a min:typ:max triplet
*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR "gupi"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET mid 0.0035
*CONN
*I u1:X O *D sg13g2_buf_8
*I u2:A I *D sg13g2_buf_8
*CAP
1 u1:X 0.001
2 mid:1 0.002:0.0025:0.003
3 u2:A 0.0005
*RES
1 u1:X mid:1 0.25
2 mid:1 u2:A 1.5
*END
