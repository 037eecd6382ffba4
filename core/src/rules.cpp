// Rules file reader
#include "oxtrel/rules.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include "toml_source.hpp"

namespace oxtrel {

namespace {

const char* const kRequiredRules[] = {
    "Act.b", "TGO.a", "Gat.a3", "Gat.a4", "Gat.b", "Gat.b1", "Gat.c", "Gat.d", "pSD.c1", "pSD.d1",
    "pSD.i1", "pSD.j1", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "M1.a", "M1.b", "M1.c",
    "M1.c1", "M1.d", "M1.e", "M1.e.w", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d", "V1.a", "V1.b", "V1.c", "V1.c1",
    "NW.c1", "NW.d1", "LU.a", "LU.b"};

const char* const kRequiredTemplate[] = {
    "site", "site_width", "height", "rail_width", "digibnd_y", "thickgateox_y", "nwell_y", "psd_y",
    "tap_psd_y", "nmos_band", "pmos_band", "gate_contact_y", "phase_tracks", "phase_stripe_width",
    "phi_pin_y", "phi_pin_width", "access_y", "metal1_pitch", "metal2_pitch", "metal2_offset",
    "metal2_row_step", "tap_sites", "tie_size", "tie_inset", "tap_spacing_max", "cell_width_max"};

const char* const kRequiredGenerator[] = {"exact_search_limit", "beam_width", "block_orders", "tier_states",
                                          "placement_choices", "router_iterations", "router_rounds",
                                          "router_present_factor", "router_present_growth", "router_history_factor",
                                          "via_cost", "bend_cost", "access_cost", "metal2_cost"};

const char* const kRequiredLayers[] = {"Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin",
                                       "Metal1_text", "Metal2", "Via1", "pSD", "DigiBnd",
                                       "NWell", "ThickGateOx", "prBoundary"};

}  // namespace

Coord Rules::to_dbu(double um) const {
  return Coord(std::llround(um * double(dbu_per_um_)));
}

Rules Rules::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("rules file " + path + " cannot be read");
  std::stringstream text;
  text << in.rdbuf();
  return parse(text.str(), path);
}

Rules Rules::parse(const std::string& text, const std::string& source) {
  Rules r;
  r.source_ = source;
  toml::table doc = parse_toml(text, source);

  // Read a length, checking it lies on the grid
  auto length_of = [&](const toml::node& node, const std::string& key) -> Coord {
    auto value = node.value<double>();
    if (!value) throw Error(line_of(source, node) + ": key " + key + " is not a number");
    double scaled = *value * double(r.dbu_per_um_);
    Coord c = Coord(std::llround(scaled));
    if (std::fabs(scaled - double(c)) > 1e-6 || c % r.grid_ != 0) {
      std::ostringstream out;
      out << line_of(source, node) << ": key " << key << " = " << *value << " is off the "
          << r.to_um(r.grid_) << " um grid";
      throw Error(out.str());
    }
    return c;
  };

  // Units
  auto* units = doc["units"].as_table();
  if (!units) throw Error(source + ": missing key [units]");
  auto dbu = (*units)["dbu_per_um"].value<int64_t>();
  if (!dbu || *dbu <= 0) throw Error(source + ": missing key units.dbu_per_um");
  r.dbu_per_um_ = *dbu;
  auto grid = (*units)["grid"].value<double>();
  if (!grid) throw Error(source + ": missing key units.grid");
  r.grid_ = Coord(std::llround(*grid * double(r.dbu_per_um_)));
  if (r.grid_ <= 0) throw Error(line_of(source, *(*units)["grid"].node()) + ": key units.grid is not positive");

  // Layers
  auto* layers = doc["layers"].as_table();
  if (!layers) throw Error(source + ": missing key [layers]");
  for (auto&& [key, node] : *layers) {
    auto* pair = node.as_array();
    if (!pair || pair->size() != 2 || !(*pair)[0].is_integer() || !(*pair)[1].is_integer())
      throw Error(line_of(source, node) + ": key layers." + std::string(key.str()) +
                  " must be [layer, datatype]");
    r.layers_[std::string(key.str())] = {int(*(*pair)[0].value<int64_t>()),
                                         int(*(*pair)[1].value<int64_t>())};
  }

  // Kit rules
  auto* rules = doc["rules"].as_table();
  if (!rules) throw Error(source + ": missing key [rules]");
  for (auto&& [key, node] : *rules) {
    std::string name(key.str());
    auto* entry = node.as_table();
    if (!entry || !(*entry)["value"]) throw Error(line_of(source, node) + ": key rules." + name + " has no value");
    auto unit = (*entry)["unit"].value<std::string>();
    auto section = (*entry)["section"].value<std::string>();
    if (!section) throw Error(line_of(source, node) + ": key rules." + name + " has no section");
    r.sections_[name] = *section;
    if (unit && *unit == "um2") {
      auto value = (*entry)["value"].value<double>();
      if (!value) throw Error(line_of(source, node) + ": key rules." + name + " is not a number");
      r.areas_[name] = *value;
    } else {
      r.rules_[name] = length_of(*(*entry)["value"].node(), "rules." + name);
    }
  }

  // Row template
  auto* tmpl = doc["template"].as_table();
  if (!tmpl) throw Error(source + ": missing key [template]");
  for (auto&& [key, node] : *tmpl) {
    std::string name(key.str());
    if (auto s = node.value_exact<std::string>()) {
      r.template_text_[name] = *s;
    } else if (auto i = node.value_exact<int64_t>()) {
      r.template_[name] = {Coord(*i)};
      r.template_text_[name + "#count"] = "1";
    } else if (auto* array = node.as_array()) {
      std::vector<Coord> values;
      for (auto&& item : *array) values.push_back(length_of(item, "template." + name));
      r.template_[name] = values;
    } else {
      r.template_[name] = {length_of(node, "template." + name)};
    }
  }

  // Generator choices
  auto* gen = doc["generator"].as_table();
  if (!gen) throw Error(source + ": missing key [generator]");
  for (auto&& [key, node] : *gen) {
    auto value = node.value<double>();
    if (!value) throw Error(line_of(source, node) + ": key generator." + std::string(key.str()) + " is not a number");
    r.generator_[std::string(key.str())] = *value;
  }

  // Check that every key the generator reads is there
  for (const char* name : kRequiredRules)
    if (!r.rules_.count(name) && !r.areas_.count(name))
      throw Error(source + ": missing key rules.\"" + std::string(name) + "\"");
  for (const char* name : kRequiredTemplate)
    if (!r.template_.count(name) && !r.template_text_.count(name))
      throw Error(source + ": missing key template." + std::string(name));
  for (const char* name : kRequiredGenerator)
    if (!r.generator_.count(name)) throw Error(source + ": missing key generator." + std::string(name));
  for (const char* name : kRequiredLayers)
    if (!r.layers_.count(name)) throw Error(source + ": missing key layers." + std::string(name));
  return r;
}

Coord Rules::rule(const std::string& name) const {
  auto it = rules_.find(name);
  if (it == rules_.end()) throw Error(source_ + ": missing key rules.\"" + name + "\"");
  return it->second;
}

double Rules::area_rule(const std::string& name) const {
  auto it = areas_.find(name);
  if (it == areas_.end()) throw Error(source_ + ": missing key rules.\"" + name + "\" (um2)");
  return it->second;
}

std::string Rules::section(const std::string& name) const {
  auto it = sections_.find(name);
  return it == sections_.end() ? std::string() : it->second;
}

std::vector<Coord> Rules::lengths(const std::string& key) const {
  auto it = template_.find(key);
  if (it == template_.end() || template_text_.count(key + "#count"))
    throw Error(source_ + ": missing key template." + key);
  return it->second;
}

Coord Rules::length(const std::string& key) const {
  auto values = lengths(key);
  if (values.size() != 1) throw Error(source_ + ": key template." + key + " must be one length");
  return values[0];
}

std::pair<Coord, Coord> Rules::range(const std::string& key) const {
  auto values = lengths(key);
  if (values.size() != 2 || values[0] > values[1])
    throw Error(source_ + ": key template." + key + " must be [low, high]");
  return {values[0], values[1]};
}

int Rules::count(const std::string& key) const {
  auto it = template_.find(key);
  if (it == template_.end() || !template_text_.count(key + "#count"))
    throw Error(source_ + ": missing key template." + key + " (a whole number)");
  return int(it->second[0]);
}

std::string Rules::text(const std::string& key) const {
  auto it = template_text_.find(key);
  if (it == template_text_.end()) throw Error(source_ + ": missing key template." + key);
  return it->second;
}

int Rules::generator_int(const std::string& key) const {
  return int(std::lround(generator_real(key)));
}

double Rules::generator_real(const std::string& key) const {
  auto it = generator_.find(key);
  if (it == generator_.end()) throw Error(source_ + ": missing key generator." + key);
  return it->second;
}

LayerNumber Rules::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw Error(source_ + ": missing key layers." + name);
  return it->second;
}

}  // namespace oxtrel
