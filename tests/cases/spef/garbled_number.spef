// A ground capacitance written as 1.2.5 on line 23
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
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET mid 3.5
*CONN
*I u1:X O *D sg13g2_buf_8
*I u2:A I *D sg13g2_buf_8
*CAP
1 u1:X 1
2 mid:1 1.2.5
3 u2:A 0.5
*RES
1 u1:X mid:1 10
2 mid:1 u2:A 10
*END
