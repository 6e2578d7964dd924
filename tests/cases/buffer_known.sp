* known load in place of lna_buf: a kit capacitor and a kit resistor from the tap to vss, and a resistor that holds out at 0 V
.subckt lna_buf in out pd vbn vdd vss
xc in vss cap_cmim w=10u l=10u
xr in vss vss rppd w=1u l=20u
xrout out vss vss rppd w=1u l=20u
.ends lna_buf
