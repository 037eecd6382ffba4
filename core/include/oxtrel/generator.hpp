// Cell generation
#pragma once

#include <string>

#include "oxtrel/cellspec.hpp"
#include "oxtrel/geometry.hpp"
#include "oxtrel/rules.hpp"

namespace oxtrel {

Shapes generate(const CellSpec& spec, const Rules& rules);

// Access points of a pin's port where a block router can still land a Via1 with its pads, judged as the LEF
// shows the cell (the net's Metal1 outside the port is an obstruction); before the port is drawn, on all of
// the pin's Metal1 against other nets' metal
int free_access_points(const Shapes& shapes, const std::string& pin, const Rules& rules);

// Access points inside one piece of a pin's metal where a landing would crowd another net's metal
int crowded_points(const Shapes& shapes, const std::string& pin, const Box& piece, const Rules& rules);

std::string write_gds(const Shapes& shapes, const Rules& rules);
std::string write_lef(const Shapes& shapes, const Rules& rules, const std::string& origin);
std::string write_site_lef(const Rules& rules);

}  // namespace oxtrel
