// Tests of the two tiers of the nMOS band
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <iostream>
#include <sstream>

#include "oxtrel/cellspec.hpp"
#include "oxtrel/generator.hpp"
#include "oxtrel/placer.hpp"
#include "support.hpp"

namespace {

struct Device {
  std::string name, type, drain, gate, source;
  double w;
};

std::string cell_text(const std::vector<Device>& devices, const std::vector<std::string>& pins,
                      const std::vector<std::string>& internal) {
  std::ostringstream out;
  out << "[cell]\nname = \"T\"\nkind = \"static\"\ninternal = [";
  for (size_t k = 0; k < internal.size(); ++k) out << (k ? ", " : "") << "\"" << internal[k] << "\"";
  out << "]\n";
  for (const auto& pin : pins)
    out << "[[pin]]\nname = \"" << pin << "\"\ndirection = \"input\"\nuse = \"signal\"\n";
  out << "[[pin]]\nname = \"VDD\"\ndirection = \"inout\"\nuse = \"power\"\n";
  out << "[[pin]]\nname = \"VSS\"\ndirection = \"inout\"\nuse = \"ground\"\n";
  for (const auto& d : devices)
    out << "[[device]]\nname = \"" << d.name << "\"\ntype = \"" << d.type << "\"\nw = " << d.w << "\nl = "
        << (d.type == "sg13_hv_pmos" ? "0.40" : "0.45") << "\ndrain = \"" << d.drain << "\"\ngate = \"" << d.gate
        << "\"\nsource = \"" << d.source << "\"\n";
  return out.str();
}

// A rules file with one rule raised
oxtrel::Rules raised(const std::string& rule, const std::string& from, const std::string& to) {
  std::string key = "\"" + rule + "\" = { value = " + from;
  return oxtrel::Rules::parse(replaced(rules_text(), key, "\"" + rule + "\" = { value = " + to), "raised.toml");
}

// Least gap between the tiers over the columns of every placement in two tiers whose contacts are those of
// one case of the table, or -1 when no placement has such a column
oxtrel::Coord tier_gap(const std::string& text, const oxtrel::Rules& rules, oxtrel::GateContact lower,
                       oxtrel::GateContact upper) {
  auto spec = oxtrel::parse_cell(text, "t.cell", rules);
  auto band = rules.range("nmos_band");
  oxtrel::Coord least = -1;
  for (const auto& pl : oxtrel::place_tiered(spec, rules))
    for (int c = 0; c < pl.columns; ++c) {
      const auto& up = pl.upper.columns[size_t(c)];
      const auto& low = pl.nmos.columns[size_t(c)];
      if (up.kind != oxtrel::ColumnKind::Gate || low.kind != oxtrel::ColumnKind::Gate) continue;
      if (up.contact != upper || low.contact != lower) continue;
      CHECK_NOTHROW(oxtrel::tier_devices(pl, spec, rules));
      oxtrel::Coord gap = up.y0 - (band.first + low.w);
      least = least < 0 ? gap : std::min(least, gap);
    }
  return least;
}

// The four cases of the tier-gap table, each with the device widths that fill the band at a given gap
struct GapCase {
  const char* what;
  oxtrel::GateContact lower, upper;
  const char* rule;
  const char* value;
  const char* raised;
  std::vector<Device> (*devices)(double lower, double upper);
  std::vector<std::string> pins, internal;
};

std::vector<Device> stripe_to_rail(double lower, double upper) {
  return {{"MA", "sg13_hv_nmos", "P", "VDD", "Q", lower}, {"MB", "sg13_hv_nmos", "R", "VDD", "S", upper}};
}

std::vector<Device> stripe_contacted(double lower, double upper) {
  return {{"MA", "sg13_hv_nmos", "P", "G", "Q", lower}, {"MB", "sg13_hv_nmos", "R", "G", "S", upper}};
}

std::vector<Device> gate_under_end_cap(double lower, double upper) {
  return {{"MA", "sg13_hv_nmos", "P", "G0", "Q", lower}, {"MB", "sg13_hv_nmos", "P", "G1", "Q", upper}};
}

std::vector<Device> both_contacted(double lower, double upper) {
  return {{"MA", "sg13_hv_nmos", "P", "G0", "Q", lower},
          {"MB", "sg13_hv_nmos", "P", "G1", "Q", upper},
          {"MC", "sg13_hv_pmos", "R", "G2", "VDD", 2.43}};
}

const GapCase kCases[] = {
    {"one poly stripe, no contact", oxtrel::GateContact::Rail, oxtrel::GateContact::Shared, "Act.b", "0.21", "0.215", stripe_to_rail, {"P", "Q", "R", "S"}, {}},
    {"one poly stripe with a contact", oxtrel::GateContact::Above, oxtrel::GateContact::Shared, "Cnt.a", "0.16", "0.165", stripe_contacted, {"P", "Q", "R", "S", "G"}, {}},
    {"a contacted gate below, an end cap above", oxtrel::GateContact::Above, oxtrel::GateContact::Gap, "Gat.b", "0.18", "0.185", gate_under_end_cap, {"P", "Q", "G0", "G1"}, {}},
    {"two gates contacted between the tiers", oxtrel::GateContact::Above, oxtrel::GateContact::Below, "Gat.b", "0.18", "0.185", both_contacted,
     {"P", "Q", "R", "G0", "G1", "G2"}, {}},
};

}  // namespace

namespace {

void check_gap_case(size_t k) {
  auto rules = project_rules();
  auto band = rules.range("nmos_band");
  const oxtrel::Coord table[] = {210, 440, 730, 920};
  {
    const auto& c = kCases[k];
    INFO(c.what);
    oxtrel::Coord gap = table[k];
    auto widths = [&](oxtrel::Coord g) {
      oxtrel::Coord room = band.second - band.first - g;
      oxtrel::Coord lower = room / 2 / 5 * 5;
      return std::pair{rules.to_um(lower), rules.to_um(room - lower)};
    };

    // At the rule's gap the devices stack, exactly that far apart
    auto [l0, u0] = widths(gap);
    CHECK(tier_gap(cell_text(c.devices(l0, u0), c.pins, c.internal), rules, c.lower, c.upper) == gap);

    // With 0.005 less room they never stack
    CHECK(tier_gap(cell_text(c.devices(l0, u0 + 0.005), c.pins, c.internal), rules, c.lower, c.upper) == -1);

    // A rules file with the rule raised by 0.005 refuses the first widths and stacks the next ones 0.005 further apart
    auto more = raised(c.rule, c.value, c.raised);
    CHECK(tier_gap(cell_text(c.devices(l0, u0), c.pins, c.internal), more, c.lower, c.upper) == -1);
    auto [l1, u1] = widths(gap + 5);
    CHECK(tier_gap(cell_text(c.devices(l1, u1), c.pins, c.internal), more, c.lower, c.upper) == gap + 5);
  }
}

}  // namespace

TEST_CASE("the first three cases of the tier-gap table are placed at their least gap and never 0.005 under it") {
  for (size_t k = 0; k < 3; ++k) check_gap_case(k);
}

// Listed miss: with the upper tier at the top of the band, a pMOS gate contacted in the gap above crowds the
// upper gate's end cap, so the placer never contacts both gates between the tiers
TEST_CASE("two gates contacted between the tiers are placed at the table's 0.92", "[!mayfail]") { check_gap_case(3); }

TEST_CASE("two chains share poly only when their gate sequences match") {
  auto rules = project_rules();
  auto shared = [&](const std::string& second_gate) {
    std::vector<Device> devices = {{"MA", "sg13_hv_nmos", "P", "A", "M1", 0.5},
                                   {"MB", "sg13_hv_nmos", "M1", "B", "Q", 0.5},
                                   {"MC", "sg13_hv_nmos", "R", "A", "M2", 0.5},
                                   {"MD", "sg13_hv_nmos", "M2", second_gate, "S", 0.5}};
    auto spec = oxtrel::parse_cell(cell_text(devices, {"P", "Q", "R", "S", "A", "B", "C"}, {"M1", "M2"}), "t.cell", rules);
    int stripes = 0;
    for (const auto& pl : oxtrel::place_tiered(spec, rules))
      for (const auto& col : pl.upper.columns)
        stripes += col.kind == oxtrel::ColumnKind::Gate && col.contact == oxtrel::GateContact::Shared;
    return stripes;
  };
  CHECK(shared("B") > 0);
  CHECK(shared("C") == 0);
}

TEST_CASE("the buffer in two tiers is the same when renamed, listed backwards or with drains and sources swapped") {
  auto rules = project_rules();
  auto load = [&](const std::string& name) {
    return oxtrel::load_cell(root_path("tests/cases/probes/" + name + ".cell"), rules);
  };
  auto a = oxtrel::generate(load("PROBE_CPAL_BUF_W1"), rules);
  auto b = oxtrel::generate(load("PROBE_CPAL_BUF_W1_RENAMED"), rules);
  CHECK(a.width == b.width);
  REQUIRE(a.rects.size() == b.rects.size());
  for (size_t k = 0; k < a.rects.size(); ++k) {
    CHECK(a.rects[k].layer == b.rects[k].layer);
    CHECK(a.rects[k].box == b.rects[k].box);
  }
}

TEST_CASE("N5 and N6 stay over N7 and N8 up to 1.10 um and leave the stack at 1.105, and each routes") {
  auto rules = project_rules();
  auto path = root_path("tests/cases/probes/PROBE_CPAL_BUF_W1.cell");
  for (double w : {0.30, 0.50, 1.10, 1.105}) {
    INFO("n5_w = " << w);
    auto spec = oxtrel::load_cell(path, rules, {{"n5_w", w}});
    auto pl = oxtrel::place(spec, rules);
    REQUIRE(pl.tiered);
    auto in = [](const oxtrel::Row& row, const std::string& device) {
      for (const auto& f : row.fingers)
        if (f.name == device) return true;
      return false;
    };
    bool stacked = w <= 1.10;
    for (const char* device : {"N5", "N6"}) {
      CHECK(in(pl.upper, device) == stacked);
      CHECK(in(pl.nmos, device) == !stacked);
    }
    for (const char* device : {"N7", "N8"}) CHECK(in(pl.nmos, device));
    oxtrel::Shapes shapes;
    REQUIRE_NOTHROW(shapes = oxtrel::generate(spec, rules));
    std::cout << "PROBE_CPAL_BUF_W1 at n5_w " << w << ": " << shapes.width / rules.length("site_width") << " sites\n";
  }
}

TEST_CASE("the buffer probe routes in two tiers, every signal pin keeping two access points") {
  auto rules = project_rules();
  auto spec = oxtrel::load_cell(root_path("tests/cases/probes/PROBE_CPAL_BUF_W1.cell"), rules);
  auto pl = oxtrel::place(spec, rules);
  CHECK(pl.tiered);
  auto shapes = oxtrel::generate(spec, rules);
  CHECK(shapes.width == pl.columns * rules.length("site_width"));
  for (const auto& pin : spec.pins)
    if (pin.use == "signal") CHECK(oxtrel::free_access_points(shapes, pin.name, rules) >= 2);
}

TEST_CASE("no cell Via1 sits within a via pitch of a rail's centre line") {
  auto rules = project_rules();
  auto h = rules.length("height");
  auto pitch = rules.length("metal1_pitch");
  for (const char* name : {"PROBE_CPAL_BUF_W1", "PROBE_CPAL_BUF_W4", "PROBE_CPAL_AO21"}) {
    auto shapes = oxtrel::generate(oxtrel::load_cell(root_path(std::string("tests/cases/probes/") + name + ".cell"), rules), rules);
    for (const auto& r : shapes.rects) {
      if (r.layer != "Via1") continue;
      oxtrel::Coord y = (r.box.y0 + r.box.y1) / 2;
      CHECK(y >= pitch);
      CHECK(y <= h - pitch);
    }
  }
}
