# logic: a stale search code reached VREFC for one period

In the 500 MHz case of the logic bench (model at tt, period 2687) VREFC read 15 for one reference period as the FLL started, then 32. The 15 was the band code that the search engine still held from the band search, because the codes were taken from the search engine for the whole of each search state, including the period before the new search had loaded its first trial. The band and delay-line codes had the same one-period glitch at the start of their searches.

The codes now come from the search engine only while a search runs or in the period that it ends, and from the held code registers otherwise. VREFC is also set to its middle code at each band search, so the FLL's first period shows the middle code, which is its first trial.
