* Mid-supply reference

.subckt vcm_gen AVDD VSS VCM

* divider of two equal diode-connected PMOS, each in its own n-well tied to its source
* Both see the same current and the same VSD = VSG, so VCM sits at AVDD/2. The kit's poly
* resistor in this place stopped transients with 'timestep too small' (see the design notes).
xmupper VCM VCM AVDD AVDD sg13_hv_pmos w=2u l=4u  $ 4 to 9 uA over the corners, 36 to 55 kohm at VCM
xmlower VSS VSS VCM VCM sg13_hv_pmos w=2u l=4u  $ matches xmupper, 8 um2 keeps the VCM offset sigma near 1 mV

* decoupling
xcdec VCM VSS cap_cmim w=36.5u l=36.5u  $ 2 pF of decoupling, VCM still moves about 25 mV when the summing-node switches turn on

* wire load
xwvcm VCM VSS cparasitic c=10f

.ends vcm_gen
