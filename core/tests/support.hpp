// Test helpers
#pragma once

#include <fstream>
#include <sstream>
#include <string>

#include "oxtrel/rules.hpp"

inline std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

inline std::string root_path(const std::string& relative) { return std::string(OXTREL_ROOT) + "/" + relative; }

inline std::string rules_text() { return read_text(root_path("rules/sg13g2_hv.toml")); }

inline oxtrel::Rules project_rules() { return oxtrel::Rules::load(root_path("rules/sg13g2_hv.toml")); }

// Replaces the first occurrence of a text, failing loudly when it is absent
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("test text not found: " + from);
  return text.replace(at, from.size(), to);
}

inline int line_of(const std::string& text, const std::string& needle) {
  auto at = text.find(needle);
  int line = 1;
  for (size_t k = 0; k < at; ++k) line += text[k] == '\n';
  return line;
}
