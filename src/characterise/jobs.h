#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

namespace rungclamp {

// Calls work(0) to work(count - 1) on up to jobs threads at once. Each call is
// meant to start its own ngspice process in its own folder. Returns the
// message of every call that threw, in index order.
std::vector<std::string> run_jobs(std::size_t count, int jobs, const std::function<void(std::size_t)>& work);

}  // namespace rungclamp
