// Shapes in database units
#pragma once

#include <algorithm>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace oxtrel {

using Coord = std::int64_t;

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Box {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool overlaps(const Box& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
  bool touches(const Box& o) const { return x0 <= o.x1 && o.x0 <= x1 && y0 <= o.y1 && o.y0 <= y1; }
  bool contains(Coord x, Coord y) const { return x0 <= x && x <= x1 && y0 <= y && y <= y1; }
  bool within(const Box& o) const { return o.x0 <= x0 && x1 <= o.x1 && o.y0 <= y0 && y1 <= o.y1; }
  Box grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
  bool operator==(const Box& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

// Euclidean gap between two boxes, squared; 0 when they touch or overlap
inline double gap_squared(const Box& a, const Box& b) {
  double dx = double(std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1}));
  double dy = double(std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1}));
  return dx * dx + dy * dy;
}

struct Rect {
  std::string layer;  // layer name of the rules file
  Box box;
  std::string net;    // empty for implants, wells and markers
  bool operator==(const Rect& o) const { return layer == o.layer && box == o.box && net == o.net; }
};

struct Label {
  std::string layer;
  Coord x = 0, y = 0;
  std::string text;
};

struct PinView {
  std::string name, direction, use;
};

struct Shapes {
  std::string name;
  std::string kind;
  Coord width = 0, height = 0;
  int devices = 0;
  std::vector<Rect> rects;
  std::vector<Label> labels;
  std::vector<PinView> pins;
};

}  // namespace oxtrel
