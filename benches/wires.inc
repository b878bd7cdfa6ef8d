* Wiring between the blocks in the drawn top, as ground capacitance of each inter-block net.
* Typed from one run of 'make netlist layout' and the signoff extractions below, at commit f0fb89c
* with a clean tree, on 2026-12-25. Each value is the net's capacitance in 'signoff extract
* signoff/macro.toml' less that of its pins in 'signoff extract signoff/amitrimref.toml refcore buffer ladder'.
*
* net      macro     blocks    wiring
* vcore    160.8f    157.6f    3.3f
* ibias    234.2f    181.7f    52.5f
* ready    102.7f     95.3f    7.3f
* fb        34.2f     27.6f    6.5f
* vref     284.8f    277.2f    7.6f, left out: it is a port, and the decks load it with 20 pF
* en       174.3f    112.1f    62.1f, left out: a port driven from logic
* vref_ok   44.2f     40.2f    4.0f, left out: a port, and the decks load it with 5 fF
.param wire_vcore=3.3f wire_ibias=52.5f wire_ready=7.3f wire_fb=6.5f
