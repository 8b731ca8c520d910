#include "characterise/jobs.h"

#include <algorithm>
#include <atomic>
#include <exception>
#include <thread>

namespace rungclamp {

std::vector<std::string> run_jobs(std::size_t count, int jobs, const std::function<void(std::size_t)>& work) {
  std::vector<std::string> errors(count);
  std::atomic<std::size_t> next{0};
  auto worker = [&] {
    for (std::size_t index = next++; index < count; index = next++) {
      try {
        work(index);
      } catch (const std::exception& error) {
        errors[index] = error.what();
        if (errors[index].empty()) errors[index] = "failed without a message";
      }
    }
  };

  const std::size_t threads = std::min<std::size_t>(count, static_cast<std::size_t>(std::max(jobs, 1)));
  std::vector<std::thread> pool;
  for (std::size_t i = 0; i < threads; ++i) pool.emplace_back(worker);
  for (auto& thread : pool) thread.join();

  std::vector<std::string> failed;
  for (const auto& error : errors) {
    if (!error.empty()) failed.push_back(error);
  }
  return failed;
}

}  // namespace rungclamp
