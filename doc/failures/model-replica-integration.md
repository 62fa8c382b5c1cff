# Column model discharged the replica lines before their ports turned on

The first cut of the column model settled each replica line to the present time with the state it had just entered. When the dummy wordline's port turned on, the line was integrated back to the end of precharge as if the port had conducted all along. With the development parameters this took about 0.2 ns of discharge too many, REF_NOR landed at the two-cell level, and the controller testbench saw 5,178 wrong OR, NOR and XOR bits in columns that hold (0, 0). The read bitline had the same fault in a milder form, since it counted cell leakage over the whole precharge phase.

Fix: each line keeps the state it held since its last event (ports running, precharge off) and integrates with that before taking the new one. The controller testbench then ran without failures, and the model bench's access times moved by less than 0.05 ns.
