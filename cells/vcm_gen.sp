* Mid-supply reference

.subckt vcm_gen AVDD VSS VCM

* upper half
xrup1 AVDD U1 VSS rppd w=0.5u l=52u  $ four segments of about 27 kohm, under 20 uA at 3.6 V with bcs resistors
xrup2 U1 U2 VSS rppd w=0.5u l=52u  $ same segment
xrup3 U2 U3 VSS rppd w=0.5u l=52u  $ same segment
xrup4 U3 VCM VSS rppd w=0.5u l=52u  $ same segment

* lower half
xrdn1 VCM D1 VSS rppd w=0.5u l=52u  $ matches the upper half, so VCM sits at AVDD/2
xrdn2 D1 D2 VSS rppd w=0.5u l=52u  $ same segment
xrdn3 D2 D3 VSS rppd w=0.5u l=52u  $ same segment
xrdn4 D3 VSS VSS rppd w=0.5u l=52u  $ same segment

* decoupling
xcdec VCM VSS cap_cmim w=36.5u l=36.5u  $ 2 pF of decoupling, VCM still moves about 25 mV when the summing-node switches turn on

* wire loads
xwu1 U1 VSS cparasitic c=2f
xwu2 U2 VSS cparasitic c=2f
xwu3 U3 VSS cparasitic c=2f
xwd1 D1 VSS cparasitic c=2f
xwd2 D2 VSS cparasitic c=2f
xwd3 D3 VSS cparasitic c=2f

.ends vcm_gen
