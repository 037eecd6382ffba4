// Rules file
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "oxtrel/geometry.hpp"

namespace oxtrel {

struct LayerNumber {
  int layer = 0, datatype = 0;
};

class Rules {
 public:
  static Rules load(const std::string& path);
  static Rules parse(const std::string& text, const std::string& source);

  Coord dbu_per_um() const { return dbu_per_um_; }
  Coord grid() const { return grid_; }
  Coord to_dbu(double um) const;
  double to_um(Coord c) const { return double(c) / double(dbu_per_um_); }

  Coord rule(const std::string& name) const;
  double area_rule(const std::string& name) const;  // um2
  std::string section(const std::string& name) const;

  Coord length(const std::string& key) const;
  std::pair<Coord, Coord> range(const std::string& key) const;
  std::vector<Coord> lengths(const std::string& key) const;
  int count(const std::string& key) const;
  std::string text(const std::string& key) const;

  int generator_int(const std::string& key) const;
  double generator_real(const std::string& key) const;

  LayerNumber layer(const std::string& name) const;
  const std::map<std::string, LayerNumber>& layers() const { return layers_; }
  const std::string& source() const { return source_; }

 private:
  std::string source_;
  Coord dbu_per_um_ = 1000, grid_ = 5;
  std::map<std::string, Coord> rules_;
  std::map<std::string, double> areas_;
  std::map<std::string, std::string> sections_;
  std::map<std::string, std::vector<Coord>> template_;
  std::map<std::string, std::string> template_text_;
  std::map<std::string, double> generator_;
  std::map<std::string, LayerNumber> layers_;
};

}  // namespace oxtrel
