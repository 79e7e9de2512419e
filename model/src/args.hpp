// ============================================================================
// args.hpp  --key value command-line parser
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace datcor {

class Args {
 public:
  Args(int argc, const char* const* argv, const std::vector<std::string>& keys);

  bool has(const std::string& key) const;
  std::string text(const std::string& key) const;
  double number(const std::string& key) const;
  double number(const std::string& key, double fallback) const;
  long long integer(const std::string& key) const;
  std::vector<std::string> list(const std::string& key) const;

 private:
  std::map<std::string, std::string> values_;
};

// Prints one "name = value" figure on stdout.
void print_figure(const std::string& name, double value);

}  // namespace datcor
