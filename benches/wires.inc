* Wiring between the blocks in the drawn top, as ground capacitance of each inter-block net.
* Typed from one run of 'make netlist layout' and the signoff 1.6c extractions below, at commit 48b06fa
* with the compact core's script (157.1 um by 75.8 um) and the top's script not yet committed. Each value
* is the net's capacitance in 'signoff extract signoff/macro.toml amitrimref' less that of its pins in
* 'signoff extract signoff/{refcore,buffer,ladder}.toml'.
*
* net     macro     blocks    wiring
* vcore   176.2f    171.5f    4.6f
* ibias   229.2f    181.4f    47.8f
* ready    66.6f     62.4f    4.3f
* fb       36.6f     30.3f    6.2f
* vref    282.2f    274.9f    7.3f, left out: it is a port, and the decks load it with 20 pF
.param wire_vcore=4.6f wire_ibias=47.8f wire_ready=4.3f wire_fb=6.2f
