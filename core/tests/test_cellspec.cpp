// Cell source tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "oxtrel/cellspec.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

std::string inverter() { return read_text(root_path("cells/INV_X1/INV_X1.cell")); }

}  // namespace

TEST_CASE("the inverter source reads") {
  auto spec = oxtrel::parse_cell(inverter(), "INV_X1.cell", project_rules());
  CHECK(spec.name == "INV_X1");
  CHECK(spec.devices.size() == 2);
  CHECK(spec.power_net() == "VDD");
  CHECK(spec.ground_net() == "VSS");
}

TEST_CASE("an unknown net is named") {
  std::string text = replaced(inverter(), "gate = \"A\"", "gate = \"AX\"");
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(text, "c.cell", project_rules()), ContainsSubstring("unknown net AX"));
}

TEST_CASE("an internal net named like a pin is refused") {
  std::string text = replaced(inverter(), "internal = []", "internal = [\"Y\"]");
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(text, "c.cell", project_rules()),
                      ContainsSubstring("internal net Y") && ContainsSubstring("pin name"));
}

TEST_CASE("a device on no net is refused") {
  std::string text = replaced(inverter(), "source = \"VSS\"", "source = \"\"");
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(text, "c.cell", project_rules()), ContainsSubstring("MN is on no net"));
}

TEST_CASE("a parameter just past its range is named, the limit itself passes") {
  auto rules = project_rules();
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(inverter(), "c.cell", rules, {{"wn", 2.335}}),
                      ContainsSubstring("parameter wn"));
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(inverter(), "c.cell", rules, {{"wn", 0.295}}),
                      ContainsSubstring("parameter wn"));
  CHECK(oxtrel::parse_cell(inverter(), "c.cell", rules, {{"wn", 2.33}}).devices[0].w == 2330);
  CHECK(oxtrel::parse_cell(inverter(), "c.cell", rules, {{"wn", 0.30}}).devices[0].w == 300);
}

TEST_CASE("an unknown parameter is named") {
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(inverter(), "c.cell", project_rules(), {{"wz", 1.0}}),
                      ContainsSubstring("unknown parameter wz"));
}

TEST_CASE("a length under the kit's minimum is refused") {
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(inverter(), "c.cell", project_rules(), {{"ln", 0.40}}),
                      ContainsSubstring("parameter ln"));
  std::string text = replaced(inverter(), "l = \"ln\"", "l = 0.34");
  REQUIRE_THROWS_WITH(oxtrel::parse_cell(text, "c.cell", project_rules()), ContainsSubstring("MN is shorter"));
}
