# Latch wiring added 0.75 mV of offset

The first extracted core tripped 0.75 mV away from its schematic at ss_hot with no mismatch (offset_steady_mv +0.56 against −0.19 mV, `signoff sim signoff/wake.toml offset_steady --corner ss_hot --samples 0`, with and without `--schematic`), and the offset in use was +0.85 mV. Runs of the same deck with parts of the extracted wiring removed put about 1.1 mV of it on the StrongARM's outp and outn nets. The script gave each net its track in order of first appearance, so the strobe's track ran beside outp for longer than beside outn (5.6 against 3.3 fF), and outnb's track lay beside outp but outpb's did not.

Fix: the script routes each differential pair on neighbouring tracks and gives the strobe the last track of its channel. The steady trip point on the extracted core moved to +0.06 mV and the offset in use to +0.41 mV (`--out build/signoff/coord_offset_ext2`). The rest comes from the detector and preamp output nets, whose wiring still differs by up to 20 fF.
