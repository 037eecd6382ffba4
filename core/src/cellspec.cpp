// Cell source reader
#include "oxtrel/cellspec.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "toml_source.hpp"

namespace oxtrel {

const PinSpec* CellSpec::pin(const std::string& name) const {
  for (const auto& p : pins)
    if (p.name == name) return &p;
  return nullptr;
}

bool CellSpec::is_labelled(const std::string& net) const {
  return std::find(labelled.begin(), labelled.end(), net) != labelled.end();
}

std::string CellSpec::power_net() const {
  for (const auto& p : pins)
    if (p.use == "power") return p.name;
  return "";
}

std::string CellSpec::ground_net() const {
  for (const auto& p : pins)
    if (p.use == "ground") return p.name;
  return "";
}

namespace {

std::string need_string(const toml::table& t, const char* key, const std::string& context,
                        const std::string& source) {
  auto v = t[key].value<std::string>();
  if (!v) throw Error(line_of(source, t) + ": " + context + " has no " + key);
  return *v;
}

}  // namespace

CellSpec parse_cell(const std::string& text, const std::string& source, const Rules& rules,
                    const ParameterValues& values) {
  toml::table doc = parse_toml(text, source);

  CellSpec spec;
  auto* cell = doc["cell"].as_table();
  if (!cell) throw Error(source + ": missing table [cell]");
  spec.name = need_string(*cell, "name", "[cell]", source);
  spec.kind = need_string(*cell, "kind", "[cell]", source);
  spec.function = (*cell)["function"].value_or(std::string());
  static const std::set<std::string> kinds = {"static", "cpal", "tap", "fill"};
  if (!kinds.count(spec.kind)) throw Error(line_of(source, *cell) + ": unknown cell kind " + spec.kind);
  if (auto* internal = (*cell)["internal"].as_array())
    for (auto&& item : *internal) {
      auto name = item.value<std::string>();
      if (!name) throw Error(line_of(source, item) + ": internal nets must be names");
      spec.internal.push_back(*name);
    }

  if (auto* labelled = (*cell)["labelled"].as_array())
    for (auto&& item : *labelled) {
      auto name = item.value<std::string>();
      if (!name) throw Error(line_of(source, item) + ": labelled nets must be names");
      if (std::find(spec.internal.begin(), spec.internal.end(), *name) == spec.internal.end())
        throw Error(line_of(source, item) + ": labelled net " + *name + " is not an internal net");
      spec.labelled.push_back(*name);
    }
  spec.sites = int((*cell)["sites"].value_or(int64_t(0)));

  // Pins
  static const std::set<std::string> directions = {"input", "output", "inout"};
  static const std::set<std::string> uses = {"signal", "power", "ground", "clock"};
  if (auto* pins = doc["pin"].as_array())
    for (auto&& node : *pins) {
      auto* t = node.as_table();
      if (!t) throw Error(line_of(source, node) + ": [[pin]] must be a table");
      PinSpec p{need_string(*t, "name", "pin", source), need_string(*t, "direction", "pin", source),
                need_string(*t, "use", "pin", source)};
      if (!directions.count(p.direction)) throw Error(line_of(source, node) + ": pin " + p.name + " has unknown direction " + p.direction);
      if (!uses.count(p.use)) throw Error(line_of(source, node) + ": pin " + p.name + " has unknown use " + p.use);
      if (spec.pin(p.name)) throw Error(line_of(source, node) + ": pin " + p.name + " is named twice");
      spec.pins.push_back(p);
    }
  if (spec.power_net().empty() || spec.ground_net().empty())
    throw Error(source + ": cell " + spec.name + " needs a power pin and a ground pin");

  // Internal nets never reuse a pin name
  for (const auto& net : spec.internal)
    if (spec.pin(net)) throw Error(source + ": internal net " + net + " reuses the pin name " + net);

  // Parameters
  if (auto* params = doc["parameters"].as_table())
    for (auto&& [key, node] : *params) {
      auto* t = node.as_table();
      ParameterSpec p;
      p.name = std::string(key.str());
      if (!t || !(*t)["value"].value<double>() || !(*t)["min"].value<double>() || !(*t)["max"].value<double>())
        throw Error(line_of(source, node) + ": parameter " + p.name + " needs value, min and max");
      p.value = *(*t)["value"].value<double>();
      p.min = *(*t)["min"].value<double>();
      p.max = *(*t)["max"].value<double>();
      spec.parameters.push_back(p);
    }
  for (const auto& [name, value] : values) {
    auto it = std::find_if(spec.parameters.begin(), spec.parameters.end(),
                           [&](const ParameterSpec& p) { return p.name == name; });
    if (it == spec.parameters.end()) throw Error(source + ": unknown parameter " + name);
    it->value = value;
  }
  for (const auto& p : spec.parameters) {
    // Compare on the grid so that a value exactly on a limit passes
    Coord v = rules.to_dbu(p.value), lo = rules.to_dbu(p.min), hi = rules.to_dbu(p.max);
    if (v < lo || v > hi) {
      std::ostringstream out;
      out << source << ": parameter " << p.name << " = " << p.value << " is outside " << p.min
          << " .. " << p.max;
      throw Error(out.str());
    }
  }

  // A device size is a number or a parameter's name
  auto size_of = [&](const toml::table& t, const char* key, const std::string& device) -> Coord {
    auto node = t[key];
    double um;
    if (auto s = node.value_exact<std::string>()) {
      auto it = std::find_if(spec.parameters.begin(), spec.parameters.end(),
                             [&](const ParameterSpec& p) { return p.name == *s; });
      if (it == spec.parameters.end()) throw Error(line_of(source, t) + ": device " + device + " names unknown parameter " + *s);
      um = it->value;
    } else if (auto d = node.value<double>()) {
      um = *d;
    } else {
      throw Error(line_of(source, t) + ": device " + device + " has no " + key);
    }
    Coord c = rules.to_dbu(um);
    if (std::fabs(um * double(rules.dbu_per_um()) - double(c)) > 1e-6 || c % rules.grid() != 0) {
      std::ostringstream out;
      out << line_of(source, t) << ": device " << device << " " << key << " = " << um << " is off the grid";
      throw Error(out.str());
    }
    return c;
  };

  // Devices
  std::set<std::string> known;
  for (const auto& p : spec.pins) known.insert(p.name);
  for (const auto& n : spec.internal) known.insert(n);
  if (auto* devices = doc["device"].as_array())
    for (auto&& node : *devices) {
      auto* t = node.as_table();
      if (!t) throw Error(line_of(source, node) + ": [[device]] must be a table");
      DeviceSpec d;
      d.name = need_string(*t, "name", "device", source);
      d.type = need_string(*t, "type", "device " + d.name, source);
      if (d.type != "sg13_hv_nmos" && d.type != "sg13_hv_pmos")
        throw Error(line_of(source, node) + ": device " + d.name + " has unknown type " + d.type);
      d.w = size_of(*t, "w", d.name);
      d.l = size_of(*t, "l", d.name);
      d.fingers = int((*t)["fingers"].value_or(int64_t(1)));
      if (d.fingers < 1) throw Error(line_of(source, node) + ": device " + d.name + " needs at least one finger");
      Coord lmin = rules.rule(d.is_pmos() ? "Gat.a4" : "Gat.a3");
      if (d.l < lmin) throw Error(line_of(source, node) + ": device " + d.name + " is shorter than the kit's minimum length");
      for (auto [key, net] : {std::pair{"drain", &d.drain}, {"gate", &d.gate}, {"source", &d.source}}) {
        auto v = (*t)[key].value<std::string>();
        if (!v || v->empty()) throw Error(line_of(source, node) + ": device " + d.name + " is on no net at its " + key);
        if (!known.count(*v)) throw Error(line_of(source, node) + ": device " + d.name + " names unknown net " + *v);
        *net = *v;
      }
      for (const auto& other : spec.devices)
        if (other.name == d.name) throw Error(line_of(source, node) + ": device " + d.name + " is named twice");
      spec.devices.push_back(d);
    }

  // Every internal net is used
  for (const auto& n : spec.internal) {
    bool used = std::any_of(spec.devices.begin(), spec.devices.end(), [&](const DeviceSpec& d) {
      return d.drain == n || d.gate == n || d.source == n;
    });
    if (!used) throw Error(source + ": internal net " + n + " reaches no device");
  }
  if ((spec.kind == "static" || spec.kind == "cpal") && spec.devices.empty())
    throw Error(source + ": cell " + spec.name + " has no devices");
  return spec;
}

CellSpec load_cell(const std::string& path, const Rules& rules, const ParameterValues& values) {
  std::ifstream in(path);
  if (!in) throw Error("cell source " + path + " cannot be read");
  std::stringstream text;
  text << in.rdbuf();
  return parse_cell(text.str(), path, rules, values);
}

}  // namespace oxtrel
