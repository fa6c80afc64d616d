# bbpd: reference side cut off by the inverted input

The first sense amplifier compared D with a local inverted copy (DB) and had no path between the drains of the input pair. Once D had risen, DB fell to 0 V and switched the reference side off, so a latch that leaned towards a 0 could no longer finish. Near the trip point the decision became a race with the D edge and took 470 ps at 1.5 ps from the trip point (tt). A small always-on NMOS between the pair drains (as in the classic sense-amplifier flip-flop) keeps both sides conducting after D moves on, and the same case now resolves in the normal regeneration time.
