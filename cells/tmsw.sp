* tmsw: g3's input swap. Normal mode (tm low): g3p = vcm, g3n = y, damping. Test mode (tm high): g3p = y,
* g3n = vcm, negative damping. The switches drive gates only; none touches n1 or y's capacitors' plates
* beyond its own junction (specification.md; architecture.md, "Block diagram").
.subckt tmsw y vcm tm g3p g3n vdd vss
xinp  tmb tm vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; inverter for tm's complement: static pin, minimum size
xinn  tmb tm vss vss sg13_lv_nmos w=0.15u l=0.13u  ; inverter, pull-down
* transmission gates at 0.4 V: both devices have 0.8 V of drive; minimum size for least charge and junction at y
xan   vcm tmb g3p vss sg13_lv_nmos w=0.15u l=0.13u  ; vcm -> g3p, normal
xap   vcm tm  g3p vdd sg13_lv_pmos w=0.15u l=0.13u  ; vcm -> g3p, normal
xbn   y   tm  g3p vss sg13_lv_nmos w=0.15u l=0.13u  ; y -> g3p, test
xbp   y   tmb g3p vdd sg13_lv_pmos w=0.15u l=0.13u  ; y -> g3p, test
xcn   y   tmb g3n vss sg13_lv_nmos w=0.15u l=0.13u  ; y -> g3n, normal
xcp   y   tm  g3n vdd sg13_lv_pmos w=0.15u l=0.13u  ; y -> g3n, normal
xdn   vcm tm  g3n vss sg13_lv_nmos w=0.15u l=0.13u  ; vcm -> g3n, test
xdp   vcm tmb g3n vdd sg13_lv_pmos w=0.15u l=0.13u  ; vcm -> g3n, test
.ends tmsw
