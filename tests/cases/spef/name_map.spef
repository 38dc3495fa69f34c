// Laid out as OpenRCX writes: a name map, pin coordinates and loads, *N nodes, and each
// coupling capacitor in both nets, the other net's node first in one of them
*SPEF "ieee 1481-1999"
*DESIGN "top"
*DATE ""
*VENDOR "hand"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in
*2 out
*3 mid
*4 u1
*5 u2

*PORTS
in I
out O

*D_NET *1 0.00051
*CONN
*P *1 I *C 0.500000 10.000000
*I *4:A I *C 2.100000 10.200000 *L 0.0021 *D sg13g2_buf_8
*N *1:2 *C 1.300000 10.000000
*CAP
1 *1 0.0001
2 *4:A 0
3 *1:2 0.0003
4 *1:2 *3:3 0.00011
*RES
1 *1 *1:2 4.5
2 *1:2 *4:A 1.25
*END

*D_NET *3 0.00073
*CONN
*I *5:A I *C 9.000000 10.200000 *D sg13g2_buf_8
*I *4:X O *C 3.400000 10.100000 *D sg13g2_buf_8
*N *3:3 *C 4.000000 10.000000
*N *3:4 *C 8.000000 10.000000
*CAP
1 *5:A 0
2 *4:X 2e-05
3 *3:4 0.0002
4 *3:3 0.0004
5 *1:2 *3:3 0.00011
*RES
1 *4:X *3:3 10.5
2 *3:3 *3:4 20
3 *3:4 *5:A 5
*END

*D_NET *2 0.0003
*CONN
*P *2 O *C 20.000000 10.000000
*I *5:X O *C 10.300000 10.100000 *D sg13g2_buf_8
*CAP
1 *2 0.0001
2 *5:X 0.0002
*RES
1 *5:X *2 3
*END
