* skin electrode, 1 Mohm in parallel with 4.7 nF; the resistor is kept out of .noise
.subckt electrode skin pad
re skin pad 1meg noisy=0
ce skin pad 4.7n
.ends
