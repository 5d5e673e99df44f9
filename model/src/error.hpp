// ----------------------------------------------------------------------------
// error.hpp : failures reported by gondo_model
// ----------------------------------------------------------------------------
#pragma once

#include "gondo/error.hpp"

namespace gondo::model {

using gondo::num;
using gondo::UsageError;

// A bad input (fit file, a run that cannot give its figure). Exit status 1.
struct ModelError : InputError {
    using InputError::InputError;
};

}  // namespace gondo::model
