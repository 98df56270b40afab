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
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// three lines side by side, line_b in the middle; every coupling is listed under both of its nets
*D_NET line_a 5.2
*CONN
*I drive_a:Y O
*I load_a:A I
*CAP
1 line_a:1 1.2
2 line_a:2 1.5
3 load_a:A 0.6
4 line_a:1 line_b:1 0.8
5 line_a:2 line_b:2 0.9
6 line_a:2 line_c:2 0.2
*RES
1 drive_a:Y line_a:1 0.04
2 line_a:1 line_a:2 0.08
3 line_a:2 load_a:A 0.04
*END

*D_NET line_b 5.5
*CONN
*I drive_b:Y O
*I load_b:A I
*CAP
1 line_b:1 1
2 line_b:2 1.1
3 line_b:1 line_a:1 0.8
4 line_b:2 line_a:2 0.9
5 line_b:1 line_c:1 0.7
6 line_b:2 line_c:2 1
*RES
1 drive_b:Y line_b:1 0.05
2 line_b:1 line_b:2 0.1
3 line_b:2 load_b:A 0.05
*END

*D_NET line_c 4.6
*CONN
*I drive_c:Y O
*I load_c:A I
*CAP
1 line_c:1 1.3
2 line_c:2 1.4
3 line_c:1 line_b:1 0.7
4 line_c:2 line_b:2 1
5 line_c:2 line_a:2 0.2
*RES
1 drive_c:Y line_c:1 0.03
2 line_c:1 line_c:2 0.06
3 line_c:2 load_c:A 0.03
*END
