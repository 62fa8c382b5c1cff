# Transit frequency in the sizing tables read high

The first gm/ID tables computed fT from the PSP model's cgg alone. In this kit's PSP instances cgg leaves out the gate overlap capacitances, so fT came out well above what the inverter-delay table implied at short lengths. The sizing script now takes the gate capacitance as cgg plus cgsol and cgdol.
