// TOML reading shared by the rules and cell-source readers
#pragma once

#include <sstream>
#include <string>

#include <toml++/toml.hpp>

#include "oxtrel/geometry.hpp"

namespace oxtrel {

inline std::string line_of(const std::string& source, const toml::node& node) {
  std::ostringstream out;
  out << source << ":" << node.source().begin.line;
  return out.str();
}

// Parses a whole file, naming the line of a syntax error
inline toml::table parse_toml(const std::string& text, const std::string& source) {
  try {
    return toml::parse(text, source);
  } catch (const toml::parse_error& e) {
    std::ostringstream out;
    out << source << ":" << e.source().begin.line << ": garbled line: " << e.description();
    throw Error(out.str());
  }
}

}  // namespace oxtrel
