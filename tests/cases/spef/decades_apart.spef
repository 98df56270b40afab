*SPEF "IEEE 1481-1999"
*DESIGN "spef_pair"
*DATE "not recorded"
*VENDOR "rumble-couple"
*PROGRAM "rumble-couple"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// the control case: every file beside this one differs from it in one place
*NAME_MAP
*1 line_a
*2 line_b
*3 drive_a
*4 load_a
*5 drive_b
*6 load_b

*PORTS
in_a I

*D_NET *1 3.5
*CONN
*I *3:Y O *D INVx1_ASAP7_75t_R
*I *4:A I *C 1.5 2.25 *L 0.615
*CAP
1 *1:1 1
2 *3:Y 0.5e-40
3 *1:1 *2:1 2 // coupling, listed again under line_b
*RES
1 *3:Y *1:1 0.1
2 *1:1 *4:A 0.2
*END

*D_NET *2 3
*CONN
*I *5:Y O
*I *6:A I
*CAP
1 *2:1 1
2 *2:1 *1:1 2
*RES
1 *5:Y *2:1 0.1
2 *2:1 *6:A 0.2
*END
