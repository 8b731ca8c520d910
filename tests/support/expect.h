#pragma once

#include <cstdlib>
#include <optional>
#include <string>

#include <gtest/gtest.h>
#include <stdlib.h>

namespace rungclamp::test_support {

// The call must throw Error with text in its message
template <typename Error, typename Call>
void expect_error(Call call, const std::string& text) {
  try {
    call();
    ADD_FAILURE() << "no error, expected one containing: " << text;
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
  }
}

// corner_header needs PDK_ROOT, which only the deck text uses in these tests
class PdkRoot {
 public:
  PdkRoot() {
    if (const char* value = std::getenv("PDK_ROOT")) saved_ = value;
    setenv("PDK_ROOT", "/pdk", 1);
  }
  ~PdkRoot() {
    if (saved_) {
      setenv("PDK_ROOT", saved_->c_str(), 1);
    } else {
      unsetenv("PDK_ROOT");
    }
  }
  PdkRoot(const PdkRoot&) = delete;
  PdkRoot& operator=(const PdkRoot&) = delete;

 private:
  std::optional<std::string> saved_;
};

}  // namespace rungclamp::test_support
