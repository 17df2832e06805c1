* Bench phases for the small-signal decks
* Each subcircuit runs count periods of 100 ns from 200 ns and then rests in one phase,
* at AVDD levels with 0.2 ns edges. Its DC values are that resting phase.

.subckt phases_to_hold P1 P1B P1E P2 P2B PR PRB CM1 CM1B CM2 CM2B count=12
vp1e P1E 0 pulse(0 {vdd} 202n 0.2n 0.2n 47.8n 100n {count})
vp1 P1 0 pulse(0 {vdd} 202n 0.2n 0.2n 48.3n 100n {count})
vp1b P1B 0 pulse({vdd} 0 202n 0.2n 0.2n 48.3n 100n {count})
vpr PR 0 pulse(0 {vdd} 202n 0.2n 0.2n 48.3n 100n {count})
vprb PRB 0 pulse({vdd} 0 202n 0.2n 0.2n 48.3n 100n {count})
vp2 P2 0 pulse({vdd} 0 199.5n 0.2n 0.2n 51.8n 100n {count})
vp2b P2B 0 pulse(0 {vdd} 199.5n 0.2n 0.2n 51.8n 100n {count})
vcm1 CM1 0 pulse(0 {vdd} 201n 0.2n 0.2n 48.3n 100n {count})
vcm1b CM1B 0 pulse({vdd} 0 201n 0.2n 0.2n 48.3n 100n {count})
vcm2 CM2 0 pulse({vdd} 0 199n 0.2n 0.2n 51.3n 100n {count})
vcm2b CM2B 0 pulse(0 {vdd} 199n 0.2n 0.2n 51.3n 100n {count})
.ends phases_to_hold

.subckt phases_to_sample P1 P1B P1E P2 P2B PR PRB CM1 CM1B CM2 CM2B count=12
vp1e P1E 0 pulse({vdd} 0 250n 0.2n 0.2n 51.8n 100n {count})
vp1 P1 0 pulse({vdd} 0 250.5n 0.2n 0.2n 51.3n 100n {count})
vp1b P1B 0 pulse(0 {vdd} 250.5n 0.2n 0.2n 51.3n 100n {count})
vpr PR 0 pulse({vdd} 0 250.5n 0.2n 0.2n 51.3n 100n {count})
vprb PRB 0 pulse(0 {vdd} 250.5n 0.2n 0.2n 51.3n 100n {count})
vp2 P2 0 pulse(0 {vdd} 251.5n 0.2n 0.2n 47.8n 100n {count})
vp2b P2B 0 pulse({vdd} 0 251.5n 0.2n 0.2n 47.8n 100n {count})
vcm1 CM1 0 pulse({vdd} 0 249.5n 0.2n 0.2n 51.3n 100n {count})
vcm1b CM1B 0 pulse(0 {vdd} 249.5n 0.2n 0.2n 51.3n 100n {count})
vcm2 CM2 0 pulse(0 {vdd} 250.5n 0.2n 0.2n 48.3n 100n {count})
vcm2b CM2B 0 pulse({vdd} 0 250.5n 0.2n 0.2n 48.3n 100n {count})
.ends phases_to_sample
