* Wiring between the blocks in the drawn top, as ground capacitance of each inter-block net.
* Typed from one run of 'make netlist layout' and the signoff extractions below, at commit 2826eb4
* with a clean tree. Each value is the net's capacitance in 'signoff extract signoff/macro.toml'
* less that of its pins in 'signoff extract signoff/{refcore,buffer,ladder}.toml'.
*
* net     macro     blocks    wiring
* vcore   166.1f    161.8f    4.3f
* ibias   229.2f    181.4f    47.8f
* ready    69.2f     65.0f    4.2f
* fb       36.6f     30.3f    6.2f
* vref    282.2f    274.9f    7.3f, left out: it is a port, and the decks load it with 20 pF
.param wire_vcore=4.3f wire_ibias=47.8f wire_ready=4.2f wire_fb=6.2f
