// sky130's met1 and met2 as the tech-file reader gives them
#pragma once

#include "wire/tech.hpp"

namespace shiftlens::testing {

// Two layers with sky130's met1 and met2 figures
inline WireTech sky130_small_tech() {
    WireTech tech;
    tech.tech_lef = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
    WireLayer met1;
    met1.name = "met1";
    met1.min_width_um = 0.14;
    met1.sheet_ohm = 0.125;
    met1.cpersq_pf_um2 = 25.7784e-6;
    met1.edge_pf_um = 40.567e-6;
    WireLayer met2 = met1;
    met2.name = "met2";
    met2.cpersq_pf_um2 = 16.9423e-6;
    met2.edge_pf_um = 37.759e-6;
    tech.layers = {met1, met2};
    return tech;
}

}  // namespace shiftlens::testing
