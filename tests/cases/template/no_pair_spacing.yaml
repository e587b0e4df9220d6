# row template of the KuDice library: lengths in um, rule names refer to tech/rules.yaml
cell_height: 5.04
site: {name: KuSite, width: 0.48, symmetry: Y}
rails: {layer: Metal1, width: 0.48}
metal1_tracks: {direction: horizontal, pitch: 0.42, offset: 0.0, blocked: [1, 11]}
metal2_tracks: {direction: vertical, pitch: 0.48, offset: 0.24}
pin_tracks: {layer: Metal1, columns: metal2_tracks, min_tracks: 2}
nwell_edge: 2.09
psd_edges: {pmos: [2.09, 4.71]}
device_rows: {nmos: [0.54, 1.78], pmos: [2.40, 4.41], gate_track: 5}
guard_rings: {width: 0.30, contact_pitch: 0.34}
tap_bands: {activ: 0.30, implant: 0.47}
side_overhangs: {nwell: NW.e, psd: pSD.c1}
side_keepouts: {n_activ: pSD.d, p_activ: pSD.c, n_gate: pSD.j, p_gate: pSD.i}
tap_policy: {cell: ku_tap, max_distance: 10.0, tapless: [combinational, clock, tie, fill]}
search: {orders: 20000, reroutes: 80, extra_sites: 6}
