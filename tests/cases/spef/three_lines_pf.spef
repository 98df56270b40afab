*SPEF "IEEE 1481-1999"
*DESIGN "three_lines"
*DATE "not recorded"
*VENDOR "rumble-couple"
*PROGRAM "by hand"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// three lines side by side, line_b in the middle; every coupling is listed under both of its nets
*D_NET line_a 0.0052
*CONN
*I drive_a:Y O
*I load_a:A I
*CAP
1 line_a:1 0.0012
2 line_a:2 0.0015
3 load_a:A 0.0006
4 line_a:1 line_b:1 0.0008
5 line_a:2 line_b:2 0.0009
6 line_a:2 line_c:2 0.0002
*RES
1 drive_a:Y line_a:1 0.04
2 line_a:1 line_a:2 0.08
3 line_a:2 load_a:A 0.04
*END

*D_NET line_b 0.0055
*CONN
*I drive_b:Y O
*I load_b:A I
*CAP
1 line_b:1 0.0010
2 line_b:2 0.0011
3 line_b:1 line_a:1 0.0008
4 line_b:2 line_a:2 0.0009
5 line_b:1 line_c:1 0.0007
6 line_b:2 line_c:2 0.0010
*RES
1 drive_b:Y line_b:1 0.05
2 line_b:1 line_b:2 0.1
3 line_b:2 load_b:A 0.05
*END

*D_NET line_c 0.0046
*CONN
*I drive_c:Y O
*I load_c:A I
*CAP
1 line_c:1 0.0013
2 line_c:2 0.0014
3 line_c:1 line_b:1 0.0007
4 line_c:2 line_b:2 0.0010
5 line_c:2 line_a:2 0.0002
*RES
1 drive_c:Y line_c:1 0.03
2 line_c:1 line_c:2 0.06
3 line_c:2 load_c:A 0.03
*END
