* rx_term: pad protection, 100 ohm differential termination to a bypassed vcm

.subckt rx_term padp padn vcm vdd vss

* pads (estimated bond pad and routing to the esd diodes)
cpadp padp vss 80f
cpadn padn vss 80f
xesdpp vdd padp vss diodevdd_2kv
xesdpn vdd padp vss diodevss_2kv
xesdnp vdd padn vss diodevdd_2kv
xesdnn vdd padn vss diodevss_2kv

* 50 ohm a side, 10 um wide so the heads are a small part of it
xrtp padp vcm vss rppd w=10u l=1.65u
xrtn padn vcm vss rppd w=10u l=1.65u

* vcm near 0.76 vdd, 3.3 kohm from the rails (0.4 mW); both legs 2 um wide so the ratio tracks
* with the pads at vcm +/- 200 mV a higher vcm puts the ctle's high-side pair device in triode at ff, 125 C,
* and a lower one its low-side tail at ss, -40 C
* the common-mode resistance from the pads stays at 710 ohm at ss, because the sequencer's reset wait is sized on it
xrtop vdd vcm vss rppd w=2u l=6u
xrbot vcm vss vss rppd w=2u l=19.1u

* vcm bypass, 22 pF, holds vcm against the common-mode kick of the pads
xcvcm vcm vss cap_cmim w=60u l=60u m=4
.ends rx_term
