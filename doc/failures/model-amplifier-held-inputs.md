# Model was 8.5% fast at slow with the amplifier inputs held still

The amplifier block first held each input at a fixed level, a set step from the reference. In the slice the lines go on falling while the amplifiers decide, and a two-cell bitline falls at about 0.4 V/ns at slow, so the NOR-mode amplifier of a (0, 0) column regenerates from a lower common mode than the block gave it. The model's access at slow came out 1.661 ns against 1.815 ns from the transistors (8.5%).

Fix: each input of the amplifier block follows the line it stands for, taken from the column and timing blocks and shifted so that at SAE it sits the set step from its reference. The reference lines go on at their slope at SAE, without the kickback of the timing block's own amplifiers. The error at slow fell to 5.9%.
