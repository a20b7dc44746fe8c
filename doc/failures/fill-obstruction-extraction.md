# Fill obstruction changes Magic's extraction

The kit's fill-obstruction layers (the waffleDrop layers of its KLayout tech file) were drawn over OTA1's input quad. Magic reads the diffusion and poly layers (22/24 and 33/24) as obstructions that remove the diffusion under them, so the input devices dropped out of LVS. It reads the metal layers (62/24, 105/52, 107/24, 112/4 and 117/4) as obstruction types in each metal plane. LVS and DRC then pass, but the extraction loses most of the coupling inside the area: inp fell from 27.48 fF to 11.20 fF and its coupling to tail from 10.71 fF to 4.70 fF (`signoff extract signoff/ota1.toml ota1`), although no conductor had moved. Every testbench would have simulated a lighter summing node than the silicon has.

The blocks are therefore drawn without fill obstruction, so that the sign-off simulates the wiring as drawn. Fill and its obstruction are left to the chip's assembly, where the density rules are run as well.
