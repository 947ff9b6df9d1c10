# Comparator offset from 300 samples

The following table gives the comparator offset at tt over 300 mismatch samples of the offset bench, on the schematic. It was made by `signoff sim signoff/ntcsar.toml offset --corner tt --samples 300 -j 2` on commit 09e7034.

| Quantity | Value |
|---|---|
| Mean | -0.107 mV |
| Sigma | 1.471 mV |
| Mean - 3 sigma | -4.521 mV |
| Mean + 3 sigma | 4.307 mV |
