# Discriminator configuration: no row with the bias block

A row on the whole drawn discriminator was tried in signoff/discriminator.toml: the autozero bench, with the bias block listed as a cell without layout (`layout = ""`). `signoff run signoff/discriminator.toml` failed its spec check with "bias has no layout yet; met on the schematic": a configuration of kind analog judges a row only when every block of its bench is drawn, and every discriminator bench takes VBP and VCM from the bias block.

A bench source in place of the bias block would be an ideal source standing in for one of the IP's blocks, so the row was removed. The configuration keeps its rows on the latch alone (decision and delay), and DRC, LVS and extraction of both cells. The rows on the whole discriminator (offset, autozero, noise, gain, decision time) run in signoff/vouscan.toml with both cells extracted.
