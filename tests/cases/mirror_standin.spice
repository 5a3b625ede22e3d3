* Stand-in for mirror_nmos with ratio errors just past the mirror_ratio row.
* Typed out by make_mirror_standin.py beside it.
.subckt mirror_nmos nb t d vo vss
XMB_0 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMB_1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_0 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_1 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_2 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_3 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_4 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_5 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_6 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_7 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_8 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_9 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_10 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_11 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_12 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_13 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_14 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_15 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_16 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_17 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_18 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_19 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_20 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_21 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_22 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_23 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_24 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_25 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_26 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_27 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_28 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_29 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_30 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_31 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_32 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_33 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_34 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_35 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_36 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_37 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_38 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_39 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XMT_40 t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8
XM5_0 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_1 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_2 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_3 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_4 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_5 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_6 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_7 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_8 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_9 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_10 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_11 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_12 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_13 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_14 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_15 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_16 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_17 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_18 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_19 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_20 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_21 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_22 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_23 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_24 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_25 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_26 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_27 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_28 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_29 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_30 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_31 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_32 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_33 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_34 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_35 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_36 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_37 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_38 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_39 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM5_40 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_0 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_1 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_2 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_3 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_4 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_5 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_6 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_7 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_8 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_9 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_10 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_11 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_12 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_13 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_14 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_15 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_16 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_17 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_18 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_19 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_20 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_21 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_22 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_23 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_24 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_25 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_26 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_27 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_28 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_29 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_30 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_31 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_32 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_33 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_34 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_35 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_36 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_37 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_38 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM6_39 vo d vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
.ends mirror_nmos
