// Placer
#pragma once

#include <string>
#include <vector>

#include "oxtrel/cellspec.hpp"
#include "oxtrel/rules.hpp"

namespace oxtrel {

// One finger of a device, as the placer orders it
struct Finger {
  std::string name; // device name
  int device = 0;   // index into CellSpec::devices
  int index = 0;    // finger number within the device
  Coord w = 0, l = 0;
  std::string gate, left, right;
};

enum class ColumnKind { Empty, Diffusion, Gate };

struct Column {
  ColumnKind kind = ColumnKind::Empty;
  std::string net;   // diffusion net or gate net
  int finger = -1;   // gate columns: index into Row::fingers
  Coord w = 0;       // width of the diffusion at this column
  bool contacted = false;
};

struct Row {
  bool pmos = false;
  std::vector<Finger> fingers;   // in placed order
  std::vector<Column> columns;
  int breaks = 0;
  bool exact = false;            // true when the exact search ordered it
};

struct Placement {
  Row nmos, pmos;
  int columns = 0;
};

// Orders one row's fingers for diffusion sharing, then lays them on columns
Row order_row(std::vector<Finger> fingers, bool pmos, const Rules& rules);

// Splits devices into fingers that fit the band
std::vector<Finger> make_fingers(const CellSpec& spec, const Rules& rules, bool pmos);

Placement place(const CellSpec& spec, const Rules& rules);

}  // namespace oxtrel
