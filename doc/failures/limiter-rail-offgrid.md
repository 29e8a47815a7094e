# Shunt rails off the manufacturing grid

The first drawing of the limiter's shunt rails failed DRC with 768 off-grid via1 and via2 cuts, off-grid met2 and met3 edges and cuts of 0.149 or 0.199 um, in both the KLayout deck and Magic's rules. The rails were centred at equal fractions of the shunt's height, which fall between the 5 nm grid points, and the cuts were centred on the rails. The rail centres and the first cut of every array are now rounded to the 5 nm grid, and DRC is clean.
