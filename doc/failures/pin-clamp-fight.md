# Pin clamps fought the pin drivers during wake-up

The first cut clamped every Y pin with a lone NMOS on ISO. ISO stays high until the first rising edge after release, while the header brings VDDP up at once. A pin driver whose amplifier came up on the high side then drove its pin against the clamp. In a scratch wake-up run at fast (1.32 V, 85 C, clock stopped) with the first header, VDDP stalled 0.25 V under VDD and the supply drew 2.85 mA for as long as ISO stayed high.

Fix: each pin driver became a NOR2 of its input and ISO. The series PMOS on ISO cuts the pull-up whenever the clamp is on, and both PMOS are 1 um so the rise time holds.
