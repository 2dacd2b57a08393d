# Testbenches: floating feedback inputs of the load muxes

The dummy inj_mux instances that load refp and refn in the divider and sel_gen testbenches had their feedback inputs on nets driven by nothing. With sel low the feedback legs connect those nets to the mux outputs, so they formed an island with no DC path and the operating point failed. The feedback inputs of the load muxes are now tied to the rails.
