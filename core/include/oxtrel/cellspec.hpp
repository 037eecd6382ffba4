// Cell source
#pragma once

#include <map>
#include <string>
#include <vector>

#include "oxtrel/geometry.hpp"
#include "oxtrel/rules.hpp"

namespace oxtrel {

struct PinSpec {
  std::string name, direction, use;
};

struct DeviceSpec {
  std::string name, type;
  Coord w = 0, l = 0;
  int fingers = 1;
  std::string drain, gate, source;
  bool is_pmos() const { return type == "sg13_hv_pmos"; }
};

struct ParameterSpec {
  std::string name;
  double value = 0, min = 0, max = 0;
};

struct CellSpec {
  std::string name, kind, function;
  std::vector<PinSpec> pins;
  std::vector<std::string> internal;
  std::vector<std::string> labelled;   // internal nets that carry a label
  int sites = 0;                       // fixed width of a tap or filler, in sites
  std::vector<DeviceSpec> devices;
  std::vector<ParameterSpec> parameters;

  const PinSpec* pin(const std::string& name) const;
  bool is_labelled(const std::string& net) const;
  std::string power_net() const;
  std::string ground_net() const;
};

using ParameterValues = std::map<std::string, double>;

CellSpec parse_cell(const std::string& text, const std::string& source, const Rules& rules,
                    const ParameterValues& values = {});
CellSpec load_cell(const std::string& path, const Rules& rules, const ParameterValues& values = {});

}  // namespace oxtrel
