*SPEF "IEEE 1481-1998"
*DESIGN "nokit_stage"
*DATE ""
*VENDOR "gupi"
*PROGRAM "written by hand for the reducer tests"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O
tap O

*D_NET in 1.5
*CONN
*P in I
*I u1:A I *D nokit_buf
*CAP
1 in 0.5
2 u1:A 1
*RES
1 in u1:A 20
*END

*D_NET wire 60
*CONN
*I u1:Y O *D nokit_buf
*I u2:A I *D nokit_buf
*P tap O
*CAP
1 u1:Y 2
2 wire:1 12
3 wire:2 12
4 wire:3 12
5 wire:4 12
6 u2:A 6
7 tap 4
*RES
1 u1:Y wire:1 250
2 wire:1 wire:2 250
3 wire:2 wire:3 250
4 wire:3 wire:4 250
5 wire:4 u2:A 250
6 wire:2 tap 100
*END

*D_NET out 3
*CONN
*I u2:Y O *D nokit_buf
*P out O
*CAP
1 u2:Y 1
2 out 2
*RES
1 u2:Y out 0
*END
