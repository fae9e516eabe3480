* a MOS line with its bulk node lost
.subckt area_garbled a b vss
XMn b a vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends area_garbled
