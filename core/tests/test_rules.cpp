// Rules file tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "oxtrel/rules.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using oxtrel::Rules;

TEST_CASE("the project's rules file loads") {
  Rules r = project_rules();
  CHECK(r.grid() == 5);
  CHECK(r.rule("M1.b") == 180);
  CHECK(r.length("height") == 6720);
  CHECK(r.range("nmos_band") == std::pair<oxtrel::Coord, oxtrel::Coord>{580, 2910});
  CHECK(r.layer("prBoundary").layer == 189);
  CHECK(r.layer("prBoundary").datatype == 4);
  CHECK(r.section("M1.b") == "5.16");
}

TEST_CASE("a missing rule is named") {
  std::string text = replaced(rules_text(), "\"Cnt.b\" = { value = 0.18, section = \"5.14\" }\n", "");
  REQUIRE_THROWS_WITH(Rules::parse(text, "cut.toml"), ContainsSubstring("missing key") && ContainsSubstring("Cnt.b"));
}

TEST_CASE("a missing template key is named") {
  std::string text = replaced(rules_text(), "rail_width = 0.44\n", "");
  REQUIRE_THROWS_WITH(Rules::parse(text, "cut.toml"), ContainsSubstring("template.rail_width"));
}

TEST_CASE("a value just off the grid is named with its line") {
  std::string text = replaced(rules_text(), "\"M1.b\" = { value = 0.18,", "\"M1.b\" = { value = 0.1225,");
  int line = line_of(text, "\"M1.b\"");
  REQUIRE_THROWS_WITH(Rules::parse(text, "off.toml"),
                      ContainsSubstring("M1.b") && ContainsSubstring("off.toml:" + std::to_string(line)) &&
                          ContainsSubstring("grid"));
}

TEST_CASE("a value on the grid passes") {
  std::string text = replaced(rules_text(), "\"M1.b\" = { value = 0.18,", "\"M1.b\" = { value = 0.125,");
  CHECK(Rules::parse(text, "on.toml").rule("M1.b") == 125);
}

TEST_CASE("a garbled line is named") {
  std::string text = replaced(rules_text(), "\"M1.b\" = { value = 0.18,", "\"M1.b\" = { value = 0.18 section");
  int line = line_of(text, "\"M1.b\"");
  REQUIRE_THROWS_WITH(Rules::parse(text, "bad.toml"),
                      ContainsSubstring("garbled") && ContainsSubstring("bad.toml:" + std::to_string(line)));
}

TEST_CASE("a rule without a section is refused") {
  std::string text = replaced(rules_text(), "\"M1.b\" = { value = 0.18, section = \"5.16\" }", "\"M1.b\" = { value = 0.18 }");
  REQUIRE_THROWS_WITH(Rules::parse(text, "nosection.toml"), ContainsSubstring("M1.b"));
}
