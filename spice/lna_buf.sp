.subckt lna_buf in out pd vbn vdd vss

* POWER-DOWN CONTROL
* The tail is switched at its source, so its gate stays on vbn. A pass gate on vbn was nearly off at
* slow_cold (vbn near 0.55 V from a 1.08 V supply) and took over 100 ns to charge the tail gates.
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw src pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ about 20 mV

* FOLLOWER
xfollow vdd in out vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1  $ input 10 fF on, 11 fF off; gain 0.67 at slow_hot
xtail out vbn src vss sg13_lv_nmos w=32u l=1u ng=16  $ 16 vbn units, 245 to 290 uA after the footer; shared drains load out less than 16 copies
.ends lna_buf
