# Old Icarus could not run the kit's cell models

Icarus 12 in /usr/bin leaves the delayed timing-check signals of the kit's flip-flop models undriven, so every flip-flop ran on X and the reset test could not tell a real unknown from a tool limit. The reset test uses the Icarus 13 that PATH gives and, when an Icarus cannot compile the models cleanly, says so and tests the RTL instead.
