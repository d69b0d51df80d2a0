* cmloop_edges: the CM loops of benches/cmloop.sp at the best code and again at codes 0 and 63
* (pm_edge_deg, the worst loop at each), outside CI: make cmloop-edges (benches/crossings.toml).
.control
set cmloop_edges
.endc
.include benches/cmloop.sp
