// Grid maze router
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "oxtrel/geometry.hpp"
#include "oxtrel/rules.hpp"

namespace oxtrel {

struct RouteProblem {
  Coord width = 0, height = 0;
  std::vector<Rect> fixed;                 // Metal1 shapes already drawn, with nets
  std::vector<std::string> nets;           // nets to connect, in routing order
  std::set<std::string> pin_nets;          // nets that need two access points
  std::vector<Box> landings;               // Metal1 pads of block-level vias that routed Metal1 keeps M1.b from
};

struct RouteResult {
  std::vector<Rect> rects;                 // Metal1, Via1 and Metal2 added by the router
  int iterations = 0;
};

RouteResult route(const RouteProblem& problem, const Rules& rules);

// Via1 with its pads at a point: Metal1 with end caps across the track, Metal2 along it
Box via_cut(Coord x, Coord y, const Rules& rules);
Box via_pad(const std::string& layer, Coord x, Coord y, const Rules& rules);

// Band of y that cell Metal2 keeps out of, for the phase stripes
std::pair<Coord, Coord> phase_keepout(const Rules& rules);

// Adds Metal1 and Metal2 where a piece is under the minimum area; fills same-net notches
void fix_area_and_notches(std::vector<Rect>& rects, Coord width, const Rules& rules);

}  // namespace oxtrel
