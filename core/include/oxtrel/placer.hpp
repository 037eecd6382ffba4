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

// Where a gate column's poly takes its contact in a cell with two tiers
enum class GateContact {
  Gap,     // in the gap between the bands
  Above,   // just above the device's Activ, between the tiers
  Below,   // just below the device's Activ, between the tiers
  Band,    // in the pMOS band below a narrow pMOS device
  Rail,    // under the far rail, with the poly across the other band
  Shared,  // through a poly stripe shared with the gate below or above
};

struct Column {
  ColumnKind kind = ColumnKind::Empty;
  std::string net;   // diffusion net or gate net
  int finger = -1;   // gate columns: index into Row::fingers
  Coord w = 0;       // width of the diffusion at this column
  bool contacted = false;
  Coord y0 = 0;      // bottom of the Activ, in the upper tier
  GateContact contact = GateContact::Gap;
};

struct Row {
  bool pmos = false;
  std::vector<Finger> fingers;   // in placed order
  std::vector<Column> columns;
  int breaks = 0;
  bool exact = false;            // true when every ordering of the row was weighed
};

struct Placement {
  Row nmos, pmos;
  Row upper;                     // upper tier of the nMOS band; nmos is then the lower tier
  bool tiered = false;
  int columns = 0;
  int aligned = 0;               // gate columns shared by both rows
  long wiring = 0;               // sum over nets of the columns each one spans
};

// Splits devices into fingers that fit the band, in an order that depends only on the circuit
std::vector<Finger> make_fingers(const CellSpec& spec, const Rules& rules, bool pmos);

// Orders one row alone for diffusion sharing
Row order_row(std::vector<Finger> fingers, bool pmos, const Rules& rules);

// Placements with every nMOS finger in one row, best first
std::vector<Placement> place_one_row(const CellSpec& spec, const Rules& rules);

// Placements in one row and in two tiers, the narrower first
std::vector<Placement> place_all(const CellSpec& spec, const Rules& rules);

Placement place(const CellSpec& spec, const Rules& rules);

// Placements with the narrow nMOS in two tiers, best first; empty when no two chains can share a column
std::vector<Placement> place_tiered(const CellSpec& spec, const Rules& rules);

// Activ, poly, contacts and their Metal1 of a placement in two tiers; throws when two of them crowd each other
std::vector<Rect> tier_devices(const Placement& pl, const CellSpec& spec, const Rules& rules);

}  // namespace oxtrel
