#pragma once

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <stdlib.h>
#include <sys/wait.h>

namespace rungclamp::test_support {

// A temporary folder for one test, removed with everything in it
class ScratchFolder {
 public:
  ScratchFolder() {
    std::string pattern = (std::filesystem::temp_directory_path() / "rungclamp_test_XXXXXX").string();
    if (::mkdtemp(pattern.data()) == nullptr) throw std::runtime_error("cannot make a temporary folder");
    path_ = pattern;
  }
  ~ScratchFolder() {
    std::error_code ignored;
    std::filesystem::remove_all(path_, ignored);
  }
  ScratchFolder(const ScratchFolder&) = delete;
  ScratchFolder& operator=(const ScratchFolder&) = delete;

  const std::filesystem::path& path() const { return path_; }
  std::filesystem::path operator/(const std::string& name) const { return path_ / name; }

 private:
  std::filesystem::path path_;
};

inline std::string read_text(const std::filesystem::path& path) {
  std::ifstream input(path);
  if (!input) throw std::runtime_error("cannot read " + path.string());
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

inline void write_text(const std::filesystem::path& path, const std::string& text) {
  std::ofstream output(path);
  output << text;
  if (!output) throw std::runtime_error("cannot write " + path.string());
}

inline std::string case_path(const std::string& name) {
  return std::string(RUNGCLAMP_SOURCE_DIR) + "/tests/cases/" + name;
}

struct ToolRun {
  int status = -1;  // exit code; 127 when the shell cannot find the tool
  std::string output;
};

// Runs a shell command in `folder` with stdout and stderr in one log there
inline ToolRun run_tool(const std::string& command, const std::filesystem::path& folder) {
  const std::filesystem::path log = folder / "tool.log";
  const std::string line = "cd '" + folder.string() + "' && " + command + " > '" + log.string() + "' 2>&1";
  const int status = std::system(line.c_str());
  ToolRun run;
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  run.output = std::filesystem::exists(log) ? read_text(log) : "";
  return run;
}

// Lines that speak of a warning or an error, in any case
inline std::vector<std::string> complaints(const std::string& output) {
  std::vector<std::string> lines;
  std::istringstream stream(output);
  for (std::string line; std::getline(stream, line);) {
    std::string lower = line;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    if (lower.find("warning") != std::string::npos || lower.find("error") != std::string::npos) lines.push_back(line);
  }
  return lines;
}

inline std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const std::string& line : lines) text += line + "\n";
  return text;
}

}  // namespace rungclamp::test_support
