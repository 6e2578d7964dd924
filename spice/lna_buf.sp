.subckt lna_buf in out pd vbn vdd vss

* POWER-DOWN CONTROL
* The tail is switched at its source, so its gate stays on vbn. A pass gate on vbn was nearly off at
* slow_cold (vbn near 0.55 V from a 1.08 V supply) and took over 100 ns to charge the tail gates.
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw src pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ about 20 mV

* INPUT COUPLING
* The tap is rfout, which has no DC level of its own: Cout blocks the core, and the mixer sets the
* rest. The input is therefore AC-coupled and the gate is returned to vdd, which is where the gate sat
* when it tapped the drain through Ld, so the follower's operating point is the same in both states.
* The follower's input conductance turns negative above about 10 GHz, and with the drawn core's
* nearly lossless output the test-mode Rollett K fell to 0.18 at 20 GHz. The stopper ahead of cc
* brings it to 2.1 or more at typ, slow_cold and fast_cold for 0.02 dB of S21.
xrstop in inr vss rppd w=2u l=1.5u  $ 230 ohm gate stopper
xcc inr gate cap_cmim w=10u l=10u  $ 150 fF, passes 0.94 into the bootstrapped gate
xrb vdd gate vss rhigh w=0.5u l=9u  $ 27 kohm, 5 ns; 100 kohm left the gate 1 mV off 100 ns after power-up

* FOLLOWER
xfollow vdd gate out vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1  $ gain 0.61 at slow_hot into the detector's 150 fF
xtail out vbn src vss sg13_lv_nmos w=44u l=1u ng=22  $ 22 vbn units, 313 uA at slow_hot, up to 476 uA at ff, 85 C, 1.32 V; 24 drew 510 uA there
.ends lna_buf
