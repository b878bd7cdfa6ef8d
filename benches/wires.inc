* Wiring between the blocks in the drawn top, as ground capacitance of each inter-block net.
* Typed from one run of 'make netlist layout' and the signoff extractions below, at commit c4b1eba
* with a clean tree, on 2026-12-25. Each value is the net's capacitance in 'signoff extract
* signoff/macro.toml' less that of its pins in 'signoff extract signoff/{refcore,buffer,ladder}.toml'.
*
* net     macro     blocks    wiring
* vcore   158.0f    154.6f    3.3f
* ibias   231.0f    180.2f    50.7f
* ready    82.2f     75.4f    6.8f
* fb       35.3f     29.0f    6.3f
* vref    286.9f    279.5f    7.4f, left out: it is a port, and the decks load it with 20 pF
* en      160.6f     99.2f    61.4f, for information: a port driven from logic, left out of the decks
.param wire_vcore=3.3f wire_ibias=50.7f wire_ready=6.8f wire_fb=6.3f
