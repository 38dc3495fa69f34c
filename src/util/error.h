// Project error type
#pragma once

#include <stdexcept>
#include <string>

namespace gupi {

// A failure that stops the current command, with a message for the user.
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace gupi
